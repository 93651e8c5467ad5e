model bench: MIM capacitance of each unit size in int1, int2, the summer and ota1's layout
* One unit of each size. The model bench stops on a size it finds in a netlist and not here.
vc1 c1 0 dc 0 ac 1
xc1 c1 0 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
vc2 c2 0 dc 0 ac 1
xc2 c2 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
vc3 c3 0 dc 0 ac 1
xc3 c3 0 sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
vc4 c4 0 dc 0 ac 1
xc4 c4 0 sky130_fd_pr__cap_mim_m3_1 w=8.55 l=15.66
vc5 c5 0 dc 0 ac 1
xc5 c5 0 sky130_fd_pr__cap_mim_m3_1 w=10.27 l=15.66
vc6 c6 0 dc 0 ac 1
xc6 c6 0 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=15.66
vc7 c7 0 dc 0 ac 1
xc7 c7 0 sky130_fd_pr__cap_mim_m3_1 w=3.88 l=15.66
vc8 c8 0 dc 0 ac 1
xc8 c8 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

.control
ac lin 1 1meg 1meg
let omega = 2*pi*1e6
let c = abs(imag(vc1#branch))/omega
echo "mim_15p65x15p65 = $&c"
let c = abs(imag(vc2#branch))/omega
echo "mim_11x11 = $&c"
let c = abs(imag(vc3#branch))/omega
echo "mim_19p2x19p2 = $&c"
let c = abs(imag(vc4#branch))/omega
echo "mim_8p55x15p66 = $&c"
let c = abs(imag(vc5#branch))/omega
echo "mim_10p27x15p66 = $&c"
let c = abs(imag(vc6#branch))/omega
echo "mim_3p8x15p66 = $&c"
let c = abs(imag(vc7#branch))/omega
echo "mim_3p88x15p66 = $&c"
let c = abs(imag(vc8#branch))/omega
echo "mim_5x5 = $&c"
.endc
.end
