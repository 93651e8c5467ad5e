* bordrive testbench harness: cells, supplies, clock, bias and speaker around the whole chip
.include ../cells/clockgen.spice
.include ../cells/bias.spice
.include ../cells/ota1.spice
.include ../cells/ota2.spice
.include ../cells/int1.spice
.include ../cells/int2.spice
.include ../cells/summer.spice
.include ../cells/strongarm.spice
.include ../cells/trimdac.spice
.include ../cells/clockwatch.spice
.include ../cells/gatedrive.spice
.include ../cells/gatedrive_4ohm.spice
.include ../cells/bridge_leg.spice
.include ../cells/bridge_leg_4ohm.spice
.include ../cells/uvlo.spice
.include ../cells/divider.spice
.include ../cells/bordrive.spice

.param period=390.625n ramp=5u vcm=0.9
.param vdd_delay=0 vddh_delay=0 clock_start={13*period}

* Input-referred noise for the benches that need the idle pattern to build as in silicon. The
* noise bench's worst corner (ss_hot) gives 127 uVrms at the output in band, 42.3 uVrms at the
* input. White up to fs/2 that is 42.3 uV x sqrt(64), so 340 uV a clock period.
.param noise_sigma=340u

* supplies ramped from zero, each after its own delay
vvdd vdd_source 0 pwl(0 0 {vdd_delay+1n} 0 {vdd_delay+ramp} {vdd})
rvdd vdd_source vdd 0.01
vvddh vddh_source 0 pwl(0 0 {vddh_delay+1n} 0 {vddh_delay+ramp} {vddh})
rvddh vddh_source vddh 0.01

* clock through a buffer on VDD, as the SoC's clock tree drives it
* The source edge is 0.1 ns so that the buffer alone shapes the clock. With a 1 ns ramp each buffer
* switched inside the growing steps that follow the ramp's breakpoint, and at ff_cold Newton failed
* there twice a period, each failure costing 100 iterations.
vclk clock_source 0 pulse(0 {vdd} {clock_start} 0.1n 0.1n {period/2-0.1n} {period})
xclock_n clock_b clock_source 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclock_p clock_b clock_source vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclock_buffer_n clock_d clock_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclock_buffer_p clock_d clock_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
rclk clock_d clk 200

* bias current into the pin
iib 0 ibias pwl(0 0 {ramp} 10u)

xdut inp inn clk ibias cal trim0 trim1 trim2 trim3 trim4 trim5 qp qn outp outn vdd vddh 0 bordrive

* speaker, its current read by vspeaker
lspeaker outp speaker 20u
rspeaker speaker speaker_end {speaker_ohm}
vspeaker speaker_end outn 0
cqp qp 0 20f
cqn qn 0 20f
