bordrive level shifter floor: VDD falls slowly while a leg's input and the clock run
.include ../cells/gatedrive.spice
.include ../cells/clockgen.spice

* VDD steps to 1.45 V and falls to 0.85 V at 20 mV/us, VDDH steady
vsupply_l supply_l 0 pwl(0 0 0.5u {vdd} 5u {vdd} 6u 1.45 36u 0.85)
rsupply_l supply_l vdd 0.1
vsupply_h supply_h 0 pwl(0 0 0.5u {vddh})
rsupply_h supply_h vddh 0.05

* the leg's input toggles every microsecond through an inverter on VDD
vpattern pattern 0 pulse(0 {vdd} 6u 1n 1n 999n 2u)
xpattern_n in pattern 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpattern_p in pattern vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* running 2.56 MHz clock through a buffer on VDD
vclk clks 0 pulse(0 {vdd} 0.2u 1n 1n 194.3n 390.625n)
xclk1n clkb clks 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclk1p clkb clks vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclk2n clkd clkb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclk2p clkd clkb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
rclk clkd clk 200

* one gate driver with its lockout input low, and the clock generator with its switch loads
xdrive in 0 clk hs ls out vdd vddh 0 0 gatedrive
xclock clk strobe p1 p1d p2 p2d p1dh p2dh vdd vddh 0 clockgen
cp1 p1 0 0.3p
cp2 p2 0 0.3p
cp1d p1d 0 0.2p
cp2d p2d 0 0.2p
cp1dh p1dh 0 0.8p
cp2dh p2dh 0 0.8p

.options acct klu method=gear
.tran 2n 36u 0 10n
.save v(vdd) v(vddh) v(xdrive.shift) v(p1dh) v(p2dh)

.control
run
rusage totiter traniter accept rejected trantime
meas tran vddh_level find v(vddh) at=5u
let half = vddh_level / 2

* A failed shifter flips no more as VDD falls, and the VDD-absent hold only pulls shift low, so
* the last rise of each shifter output marks the lowest VDD at which it still flips.
meas tran shift_last when v(xdrive.shift)=$&half rise=LAST
meas tran p1dh_last when v(p1dh)=$&half rise=LAST
meas tran p2dh_last when v(p2dh)=$&half rise=LAST
meas tran gatedrive_floor_v find v(vdd) at=shift_last
meas tran p1dh_floor find v(vdd) at=p1dh_last
meas tran p2dh_floor find v(vdd) at=p2dh_last
let clockgen_floor_v = p1dh_floor
if p2dh_floor > p1dh_floor
  let clockgen_floor_v = p2dh_floor
end
echo "gatedrive_floor_v = $&gatedrive_floor_v"
echo "clockgen_floor_v = $&clockgen_floor_v"
.endc
.end
