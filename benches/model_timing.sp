model bench: strobe-to-edge delay and dead time of leg A toggling against the load current
.include ../cells/clockgen.spice
.include ../cells/strongarm.spice
.include ../cells/clockwatch.spice
.include ../cells/gatedrive.spice
.include ../cells/gatedrive_4ohm.spice
.include ../cells/bridge_leg.spice
.include ../cells/bridge_leg_4ohm.spice
.include ../cells/divider.spice
.param period=390.625n periods=40

vvdd vdd_source 0 pwl(0 0 1n 0 2u {vdd})
rvdd vdd_source vdd 0.01
vvddh vddh_source 0 pwl(0 0 1n 0 2u {vddh})
rvddh vddh_source vddh 0.01
vclk clks 0 pulse(0 {vdd} {4*period} 0.1n 0.1n {period/2 - 0.1n} {period})
rclk clks clk 200
xclock clk strobe p1 p1d p2 p2d p1dh p2dh vdd vddh 0 clockgen

* comparator P's input changes sign every period and N's stays low, so leg A toggles and leg B
* stays low
vsign sign 0 pulse(-20m 20m {1.5*period - 1n} 1n 1n {period - 1n} {2*period})
bpp pp 0 v = 0.3 + v(sign)/2
bpn pn 0 v = 0.3 - v(sign)/2
vnp np 0 0.29
vnn nn 0 0.31
xcmpp pp pn strobe qp qpb vdd 0 strongarm
xcmpn np nn strobe qn qnb vdd 0 strongarm
cqp qp 0 20f
cqn qn 0 20f

xwatch clk run vdd 0 clockwatch
xdrivea qp qn run hsa lsa outp vdd vddh 0 0 part_gatedrive
xdriveb qn qp run hsb lsb outn vdd vddh 0 0 part_gatedrive
xlega hsa lsa outp vddh 0 part_leg
xlegb hsb lsb outn vddh 0 part_leg
xdiv outp outn fbp fbn 0 divider
lload outp speaker 20u
rload speaker outn {speaker_ohm}

.options klu method=gear acct
.tran 1n {periods*period} 0 5n

.control
run
rusage totiter accept rejected trantime
set wr_singlescale
set wr_vecnames
wrdata timing.txt v(strobe) v(hsa) v(lsa) v(vddh) v(vdd) i(lload)
.endc
.end
