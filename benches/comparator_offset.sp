Comparator offsets referred to the summer output, in feedback steps
.include ../cells/summer.spice
.include ../cells/strongarm.spice
.include ../cells/clockgen.spice
.param vdd=1.8
.param vddh=3.3
.param tper=390.6n

* supplies ramp from zero
vvdd vdd 0 pwl(0 0 20n {vdd})
vvddh vddh 0 pwl(0 0 20n {vddh})
vvss vss 0 0

* references as the bias cell would hold them
vvcmo vcmos 0 0.3
vvcmi vcmis 0 0.9
rvcmo vcmos vcm_ota 100
rvcmi vcmis vcm_in 100

* phases from the clock generator
vclk clkraw 0 pulse(0 {vdd} 100n 1.5n 1.5n 193.8n {tper})
rclk clkraw clk 1k
xclk clk strobe p1 p1d p2 p2d p1dh p2dh vdd vddh vss clockgen

* y1 in steps of VDDH/(12*0.55), one setting a period, decided at the next strobe. Each
* comparator has a summer of its own, so both staircases run at once: the positive one into
* comparator P's and the negative one into comparator N's. y2 and x stay at the common mode.
.include comparator_offset_ramp.inc
vy2 y2s 0 0.9
vx xs 0 0.9

* summer of comparator P
ry1pp y1pps y1pp 1k
ry1pn y1pns y1pn 1k
ry2pp y2s y2pp 1k
ry2pn y2s y2pn 1k
rxpp xs xpp 1k
rxpn xs xpn 1k
xsump y1pp y1pn y2pp y2pn xpp xpn 0 0 cpp cpn spare_pp spare_pn vcm_ota vcm_in p1 p1d p2 p2d p1dh p2dh
+ vdd vddh vss summer

* summer of comparator N
ry1np y1nps y1np 1k
ry1nn y1nns y1nn 1k
ry2np y2s y2np 1k
ry2nn y2s y2nn 1k
rxnp xs xnp 1k
rxnn xs xnn 1k
xsumn y1np y1nn y2np y2nn xnp xnn 0 0 spare_np spare_nn cnp cnn vcm_ota vcm_in p1 p1d p2 p2d p1dh p2dh
+ vdd vddh vss summer

xcmpp cpp cpn strobe qp qpb vdd vss strongarm
xcmpn cnp cnn strobe qn qnb vdd vss strongarm

.save v(qp) v(qn) v(strobe) v(vdd)
* Tight reltol: the comparator inputs float and 1 mV matters.
.option reltol=1e-4
.options acct
.tran 20p 11100n 0 1n

.control
run
meas tran vdv find v(vdd) at=500n
let th = vdv/2

* first setting of each ramp whose decision is 1, less half an increment
let flipp = 0
let flipn = 0
let j = 2
while j < 27
  let tw = 100n + (j + 1)*390.6n - 2n
  meas tran ts when v(strobe)=$&th rise=1 td=$&tw
  let tq = ts + 100n
  meas tran qps find v(qp) at=$&tq
  meas tran qns find v(qn) at=$&tq
  let level = 0.2 + 0.025*(j - 2) - 0.0125
  if flipp = 0
    if qps > th
      let flipp = level
    end
  end
  if flipn = 0
    if qns > th
      let flipn = level
    end
  end
  let j = j + 1
end

* A ramp that never flips, or flips at its first setting, leaves its offset out of range.
if flipp < 0.2
  echo "Error: comparator P does not flip between 0.2 and 0.8 steps"
end
if flipn < 0.2
  echo "Error: comparator N does not flip between -0.2 and -0.8 steps"
end
let offp = flipp - 0.5
let offn = flipn - 0.5
echo "cmp_p_offset_step = $&offp"
echo "cmp_n_offset_step = $&offn"
rusage traniter trantime tranpoints accept rejected
.endc
.end
