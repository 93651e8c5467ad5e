bordrive supervision: clock stopped at +1 and at -1, VDD dropped with VDDH up, clock absent
.include ../cells/clockgen.spice
.include ../cells/strongarm.spice
.include ../cells/clockwatch.spice
.include ../cells/gatedrive.spice
.include ../cells/gatedrive_4ohm.spice
.include ../cells/bridge_leg.spice
.include ../cells/bridge_leg_4ohm.spice
.include ../cells/uvlo.spice
.include ../cells/por.spice
.include ../cells/divider.spice

.param vddh=3.3
.param period=390.625n
* case 0: clock stops low at +1; case 1: clock stops high at -1; case 2: VDD falls at +1;
* case 3: no clock from power-up; cases 4, 5, 6: VDD sags to 0.9, 1.1 or 1.3 V in 20 us and stays
* there, clock running, at +1; case 7: VDD ramps to zero in 200 us, clock running, at +1; case 8:
* VDD sags to 1.1 V in 5 us, stays 5 us and returns in 5 us, at +1
.param case=0
.param sag={case >= 4 && case <= 6}
.param sign={case == 1 ? -1 : 1}
* The run ends 1.94 us after the late window opens, 1.56 us plus five L/R after the event.
.param event=7u
.param vdd_floor={case == 4 ? 0.9 : case == 5 || case == 8 ? 1.1 : case == 6 ? 1.3 : 0}
.param fall_time={case == 7 ? 200u : sag ? 20u : case == 8 ? 5u : 0.5u}
.param vdd_back={case == 8 ? event + 10u : 1}
.param vdd_final={case == 8 ? vdd : vdd_floor}
* Cases 4 to 7 judge the load from VDD's passing 1.3 V, below every corner's trip, plus five L/R.
.param late_start={event + fall_time*(vdd - 1.3)/(vdd - vdd_floor) + 5*20u/speaker_ohm}
.param stop={case == 7 ? event + fall_time + 1u : sag ? late_start + 5u : case == 8 ? vdd_back + 17u :
+ event + 3.5u + 5*20u/speaker_ohm}
.param pulses={case >= 4 ? 1000 : case == 2 ? 100 : 17}
.param clock_low={case == 1 ? vdd : 0} clock_high={case == 1 ? 0 : vdd}
.param vdd_fall={case == 2 || case >= 4 ? event : 2*stop}
.param clock_start={case == 3 ? 2*stop : 0.6u}
.csparam event={event} case={case} stop={stop} speaker_ohm={speaker_ohm} late_start={late_start}
.csparam vdd_back={vdd_back} fall_end={event + fall_time}

* supplies from zero; case 2 removes VDD in 0.5 us
vsupply_l supply_l 0 pwl(0 0 0.5u {vdd} {vdd_fall} {vdd} {vdd_fall+fall_time} {vdd_floor}
+ {vdd_back} {vdd_floor} {vdd_back+5u} {vdd_final})
rsupply_l supply_l vdd 0.1
vsupply_h supply_h 0 pwl(0 0 0.5u {vddh})
rsupply_h supply_h vddh 0.05

* clock from a buffer on VDD, stopped after its last pulse
vclk clks 0 pulse({clock_low} {clock_high} {clock_start} 1n 1n {period/2-1n} {period} {pulses})
xclk1n clkb clks 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclk1p clkb clks vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclk2n clkd clkb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclk2p clkd clkb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
rclk clkd clk 200

xclock clk strobe p1 p1d p2 p2d p1dh p2dh vdd vddh 0 clockgen
cp1 p1 0 0.3p
cp2 p2 0 0.3p
cp1d p1d 0 0.2p
cp2d p2d 0 0.2p
cp1dh p1dh 0 0.8p
cp2dh p2dh 0 0.8p

* comparator inputs 50 mV off the threshold, through 50 kohm, loaded as the summer does
vcpp cpp_s 0 {0.3 + sign*0.05}
vcpn cpn_s 0 {0.3 - sign*0.05}
vcnp cnp_s 0 {0.3 - sign*0.05}
vcnn cnn_s 0 {0.3 + sign*0.05}
rcpp cpp_s cpp 50k
rcpn cpn_s cpn 50k
rcnp cnp_s cnp 50k
rcnn cnn_s cnn 50k
xccpp cpp 0 sky130_fd_pr__cap_mim_m3_1 w=19 l=19
xccpn cpn 0 sky130_fd_pr__cap_mim_m3_1 w=19 l=19
xccnp cnp 0 sky130_fd_pr__cap_mim_m3_1 w=19 l=19
xccnn cnn 0 sky130_fd_pr__cap_mim_m3_1 w=19 l=19
xcmpp cpp cpn strobe qp qpb vdd 0 strongarm
xcmpn cnp cnn strobe qn qnb vdd 0 strongarm
cqp qp 0 20f
cqn qn 0 20f
* Extra load on qpb and qn makes the latches power up at +1, the state the clock-loss hold
* must keep off the bridge when no clock comes.
cqpb qpb 0 100f
cqn_extra qn 0 100f

* undervoltage lockout
* Cases 0 to 3 hold the drivers' lockout input low, so that they judge the drivers' own holds.
xuvlo vdd vddh 0 lockout_cell uvlo
rlockout_cell lockout_cell lockout {case >= 4 ? 1 : 1e12}
rlockout_low lockout 0 {case >= 4 ? 1e12 : 1}

* power-on reset of the trim logic, emptied by the lockout
xpor vdd 0 por_b lockout por
cpor_b por_b 0 20f

* clock-loss detector, drivers, legs, divider and speaker
xwatch clk run vdd 0 clockwatch
xdrivea qp qn run hsa lsa outp vdd vddh 0 lockout part_gatedrive
xdriveb qn qp run hsb lsb outn vdd vddh 0 lockout part_gatedrive
xlega hsa lsa outp vddh 0 part_leg
xlegb hsb lsb outn vddh 0 part_leg
xdiv outp outn fbp fbn 0 divider
rload outp load_mid {speaker_ohm}
lload load_mid outn 20u

.options acct klu method=gear
* Device bypass, for the reason loop.sp gives (doc/failures.rst, Time points of the whole-chip decks).
.options bypass=1
.tran 1n {stop} 0 10n
.save v(clk) v(vdd) v(vddh) v(hsa) v(lsa) v(hsb) v(lsb) i(lload) v(run) v(qp) v(qn) v(lockout) v(por_b)

.control
run
meas tran vdd_level find v(vdd) at=5u
meas tran vddh_level find v(vddh) at=5u
let half = vddh_level / 2

if case = 3
* clock absent: peak load current over the run, and the latch state it holds off
let load_abs = abs(i(lload))
meas tran absent_peak max load_abs from=0 to=$&stop
meas tran absent_qp find v(qp) at=$&event
meas tran absent_qn find v(qn) at=$&event
let absent_ma = absent_peak * 1e3
echo "absent_peak_load_ma = $&absent_ma"
end

if case = 8
* restart: the reset held while VDD is low, its release after VDD returns, and the leg back at +1
let vdd_return = 0.9 * vdd_level
let held_from = fall_end + 1u
meas tran restart_reset_max max v(por_b) from=$&held_from to=$&vdd_back
meas tran restart_vdd_up when v(vdd)=$&vdd_return rise=1 td=$&vdd_back
let reset_half = vdd_level / 2
meas tran restart_reset_up when v(por_b)=$&reset_half rise=1 td=$&vdd_back
meas tran restart_load find i(lload) at=$&stop
let restart_reset_share = restart_reset_max / vdd_level
let restart_release_us = (restart_reset_up - restart_vdd_up) * 1e6
let restart_load_ma = restart_load * 1e3
echo "restart_reset_share = $&restart_reset_share"
echo "restart_release_us = $&restart_release_us"
echo "restart_load_ma = $&restart_load_ma"
end

if case >= 4
if case <= 7
* sag: largest load current once VDD is under every trip level, and the lockout's state then
let load_abs = abs(i(lload))
meas tran sag_load max load_abs from=$&late_start to=$&stop
meas tran sag_lockout min v(lockout) from=$&late_start to=$&stop
let sag_ma = sag_load * 1e3
let sag_lockout_share = sag_lockout / vddh_level
echo "sag_load_ma = $&sag_ma"
echo "sag_lockout_share = $&sag_lockout_share"
end
end

if case <= 2
* event: the last clock edge, or VDD falling through 90%
let clock_half = vdd_level / 2
let vdd_low = 0.9 * vdd_level
let search = event - 1u
if case = 2
  meas tran event_time when v(vdd)=$&vdd_low fall=1 td=$&search
else
  meas tran event_time when v(clk)=$&clock_half cross=LAST
end
meas tran load_event find i(lload) at=$&event_time

* clock-loss trip: the hold signal falls after the event
meas tran run_fall when v(run)=$&clock_half fall=1 td=$&event_time

* both legs low: both pfets off and both nfets on; the latency runs to the last point where not
* A leg still up at the end of the run reads the whole time after the event.
let both_low = (v(hsa) gt half) * (v(hsb) gt half) * (v(lsa) gt half) * (v(lsb) gt half)
let last_up = vecmax(time * (1 - both_low))
let latency = last_up - event_time

* load current after the latency bound plus five L/R
let late = event_time + 1.56u + 5 * 20u / speaker_ohm
let load_abs = abs(i(lload))
meas tran late_load max load_abs from=$&late to=$&stop

let latency_us = latency * 1e6
let trip_us = (run_fall - event_time) * 1e6
let event_ma = load_event * 1e3
let late_ma = late_load * 1e3
echo "event_load_ma = $&event_ma"
echo "zero_latency_us = $&latency_us"
echo "trip_us = $&trip_us"
echo "late_load_ma = $&late_ma"
end
rusage all
.endc
.end
