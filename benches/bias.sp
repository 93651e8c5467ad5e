bias start-up and outputs with the supplies ramped from zero
.include ../cells/bias.spice

.param vdd=1.8 vddh=3.3

* supply and bias current ramp together over 5 us
vvdd vdd 0 pwl(0 0 5u {vdd})
iibias vdd ibias pwl(0 0 5u 10u)

xbias ibias ib1 ib2 ibdac vcm_ota vcm_in vdd 0 bias

* consumer diodes, each behind a zero-volt sense source
vs1 vdd d1 0
vs2 vdd d2 0
vs3 vdd d3 0
xml1 ib1 ib1 d1 d1 sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xml2 ib2 ib2 d2 d2 sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xml3 ibdac ibdac d3 d3 sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.save v(vcm_ota) v(vcm_in) i(vs1) i(vs2) i(vs3) v(vdd)
.tran 10n 30u 0 50n
.meas tran vcm_ota_v find v(vcm_ota) at=29u
.meas tran vcm_in_v find v(vcm_in) at=29u
.meas tran ib_ota1_ua find par('i(vs1)*1e6') at=29u
.meas tran ib_ota2_ua find par('i(vs2)*1e6') at=29u
.meas tran ib_dac_ua find par('i(vs3)*1e6') at=29u
* start-up: references and mirror output 10 us after the ramp ends
.meas tran vcm_ota_10us_v find v(vcm_ota) at=15u
.meas tran ib_ota1_10us_ua find par('i(vs1)*1e6') at=15u
.meas tran tsettle when v(vcm_in)={0.495*vdd} rise=1
.meas tran vcm_in_settle_us param='tsettle*1e6'
.end
