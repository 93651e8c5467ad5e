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

* y1 in steps of VDDH/(12*0.55), one setting a period, decided at the next strobe: setting 1
* is zero, 2 to 18 climb from 0.10 to 0.90 steps for P, 19 is zero, and 20 to 36 fall from
* -0.10 to -0.90 steps for N. y2 and x stay at the common mode.
vy1p y1ps 0 pwl(0 0.9 590.6n {0.9+0.0000*vddh/12/0.55} 980.2n {0.9+0.0000*vddh/12/0.55}
+ 981.2n {0.9+0.0500*vddh/12/0.55} 1370.8n {0.9+0.0500*vddh/12/0.55}
+ 1371.8n {0.9+0.0750*vddh/12/0.55} 1761.4n {0.9+0.0750*vddh/12/0.55}
+ 1762.4n {0.9+0.1000*vddh/12/0.55} 2152.0n {0.9+0.1000*vddh/12/0.55}
+ 2153.0n {0.9+0.1250*vddh/12/0.55} 2542.6n {0.9+0.1250*vddh/12/0.55}
+ 2543.6n {0.9+0.1500*vddh/12/0.55} 2933.2n {0.9+0.1500*vddh/12/0.55}
+ 2934.2n {0.9+0.1750*vddh/12/0.55} 3323.8n {0.9+0.1750*vddh/12/0.55}
+ 3324.8n {0.9+0.2000*vddh/12/0.55} 3714.4n {0.9+0.2000*vddh/12/0.55}
+ 3715.4n {0.9+0.2250*vddh/12/0.55} 4105.0n {0.9+0.2250*vddh/12/0.55}
+ 4106.0n {0.9+0.2500*vddh/12/0.55} 4495.6n {0.9+0.2500*vddh/12/0.55}
+ 4496.6n {0.9+0.2750*vddh/12/0.55} 4886.2n {0.9+0.2750*vddh/12/0.55}
+ 4887.2n {0.9+0.3000*vddh/12/0.55} 5276.8n {0.9+0.3000*vddh/12/0.55}
+ 5277.8n {0.9+0.3250*vddh/12/0.55} 5667.4n {0.9+0.3250*vddh/12/0.55}
+ 5668.4n {0.9+0.3500*vddh/12/0.55} 6058.0n {0.9+0.3500*vddh/12/0.55}
+ 6059.0n {0.9+0.3750*vddh/12/0.55} 6448.6n {0.9+0.3750*vddh/12/0.55}
+ 6449.6n {0.9+0.4000*vddh/12/0.55} 6839.2n {0.9+0.4000*vddh/12/0.55}
+ 6840.2n {0.9+0.4250*vddh/12/0.55} 7229.8n {0.9+0.4250*vddh/12/0.55}
+ 7230.8n {0.9+0.4500*vddh/12/0.55} 7620.4n {0.9+0.4500*vddh/12/0.55}
+ 7621.4n {0.9+0.0000*vddh/12/0.55} 8011.0n {0.9+0.0000*vddh/12/0.55}
+ 8012.0n {0.9-0.0500*vddh/12/0.55} 8401.6n {0.9-0.0500*vddh/12/0.55}
+ 8402.6n {0.9-0.0750*vddh/12/0.55} 8792.2n {0.9-0.0750*vddh/12/0.55}
+ 8793.2n {0.9-0.1000*vddh/12/0.55} 9182.8n {0.9-0.1000*vddh/12/0.55}
+ 9183.8n {0.9-0.1250*vddh/12/0.55} 9573.4n {0.9-0.1250*vddh/12/0.55}
+ 9574.4n {0.9-0.1500*vddh/12/0.55} 9964.0n {0.9-0.1500*vddh/12/0.55}
+ 9965.0n {0.9-0.1750*vddh/12/0.55} 10354.6n {0.9-0.1750*vddh/12/0.55}
+ 10355.6n {0.9-0.2000*vddh/12/0.55} 10745.2n {0.9-0.2000*vddh/12/0.55}
+ 10746.2n {0.9-0.2250*vddh/12/0.55} 11135.8n {0.9-0.2250*vddh/12/0.55}
+ 11136.8n {0.9-0.2500*vddh/12/0.55} 11526.4n {0.9-0.2500*vddh/12/0.55}
+ 11527.4n {0.9-0.2750*vddh/12/0.55} 11917.0n {0.9-0.2750*vddh/12/0.55}
+ 11918.0n {0.9-0.3000*vddh/12/0.55} 12307.6n {0.9-0.3000*vddh/12/0.55}
+ 12308.6n {0.9-0.3250*vddh/12/0.55} 12698.2n {0.9-0.3250*vddh/12/0.55}
+ 12699.2n {0.9-0.3500*vddh/12/0.55} 13088.8n {0.9-0.3500*vddh/12/0.55}
+ 13089.8n {0.9-0.3750*vddh/12/0.55} 13479.4n {0.9-0.3750*vddh/12/0.55}
+ 13480.4n {0.9-0.4000*vddh/12/0.55} 13870.0n {0.9-0.4000*vddh/12/0.55}
+ 13871.0n {0.9-0.4250*vddh/12/0.55} 14260.6n {0.9-0.4250*vddh/12/0.55}
+ 14261.6n {0.9-0.4500*vddh/12/0.55} 14651.2n {0.9-0.4500*vddh/12/0.55})
vy1n y1ns 0 pwl(0 0.9 590.6n {0.9-0.0000*vddh/12/0.55} 980.2n {0.9-0.0000*vddh/12/0.55}
+ 981.2n {0.9-0.0500*vddh/12/0.55} 1370.8n {0.9-0.0500*vddh/12/0.55}
+ 1371.8n {0.9-0.0750*vddh/12/0.55} 1761.4n {0.9-0.0750*vddh/12/0.55}
+ 1762.4n {0.9-0.1000*vddh/12/0.55} 2152.0n {0.9-0.1000*vddh/12/0.55}
+ 2153.0n {0.9-0.1250*vddh/12/0.55} 2542.6n {0.9-0.1250*vddh/12/0.55}
+ 2543.6n {0.9-0.1500*vddh/12/0.55} 2933.2n {0.9-0.1500*vddh/12/0.55}
+ 2934.2n {0.9-0.1750*vddh/12/0.55} 3323.8n {0.9-0.1750*vddh/12/0.55}
+ 3324.8n {0.9-0.2000*vddh/12/0.55} 3714.4n {0.9-0.2000*vddh/12/0.55}
+ 3715.4n {0.9-0.2250*vddh/12/0.55} 4105.0n {0.9-0.2250*vddh/12/0.55}
+ 4106.0n {0.9-0.2500*vddh/12/0.55} 4495.6n {0.9-0.2500*vddh/12/0.55}
+ 4496.6n {0.9-0.2750*vddh/12/0.55} 4886.2n {0.9-0.2750*vddh/12/0.55}
+ 4887.2n {0.9-0.3000*vddh/12/0.55} 5276.8n {0.9-0.3000*vddh/12/0.55}
+ 5277.8n {0.9-0.3250*vddh/12/0.55} 5667.4n {0.9-0.3250*vddh/12/0.55}
+ 5668.4n {0.9-0.3500*vddh/12/0.55} 6058.0n {0.9-0.3500*vddh/12/0.55}
+ 6059.0n {0.9-0.3750*vddh/12/0.55} 6448.6n {0.9-0.3750*vddh/12/0.55}
+ 6449.6n {0.9-0.4000*vddh/12/0.55} 6839.2n {0.9-0.4000*vddh/12/0.55}
+ 6840.2n {0.9-0.4250*vddh/12/0.55} 7229.8n {0.9-0.4250*vddh/12/0.55}
+ 7230.8n {0.9-0.4500*vddh/12/0.55} 7620.4n {0.9-0.4500*vddh/12/0.55}
+ 7621.4n {0.9-0.0000*vddh/12/0.55} 8011.0n {0.9-0.0000*vddh/12/0.55}
+ 8012.0n {0.9+0.0500*vddh/12/0.55} 8401.6n {0.9+0.0500*vddh/12/0.55}
+ 8402.6n {0.9+0.0750*vddh/12/0.55} 8792.2n {0.9+0.0750*vddh/12/0.55}
+ 8793.2n {0.9+0.1000*vddh/12/0.55} 9182.8n {0.9+0.1000*vddh/12/0.55}
+ 9183.8n {0.9+0.1250*vddh/12/0.55} 9573.4n {0.9+0.1250*vddh/12/0.55}
+ 9574.4n {0.9+0.1500*vddh/12/0.55} 9964.0n {0.9+0.1500*vddh/12/0.55}
+ 9965.0n {0.9+0.1750*vddh/12/0.55} 10354.6n {0.9+0.1750*vddh/12/0.55}
+ 10355.6n {0.9+0.2000*vddh/12/0.55} 10745.2n {0.9+0.2000*vddh/12/0.55}
+ 10746.2n {0.9+0.2250*vddh/12/0.55} 11135.8n {0.9+0.2250*vddh/12/0.55}
+ 11136.8n {0.9+0.2500*vddh/12/0.55} 11526.4n {0.9+0.2500*vddh/12/0.55}
+ 11527.4n {0.9+0.2750*vddh/12/0.55} 11917.0n {0.9+0.2750*vddh/12/0.55}
+ 11918.0n {0.9+0.3000*vddh/12/0.55} 12307.6n {0.9+0.3000*vddh/12/0.55}
+ 12308.6n {0.9+0.3250*vddh/12/0.55} 12698.2n {0.9+0.3250*vddh/12/0.55}
+ 12699.2n {0.9+0.3500*vddh/12/0.55} 13088.8n {0.9+0.3500*vddh/12/0.55}
+ 13089.8n {0.9+0.3750*vddh/12/0.55} 13479.4n {0.9+0.3750*vddh/12/0.55}
+ 13480.4n {0.9+0.4000*vddh/12/0.55} 13870.0n {0.9+0.4000*vddh/12/0.55}
+ 13871.0n {0.9+0.4250*vddh/12/0.55} 14260.6n {0.9+0.4250*vddh/12/0.55}
+ 14261.6n {0.9+0.4500*vddh/12/0.55} 14651.2n {0.9+0.4500*vddh/12/0.55})
vy2 y2s 0 0.9
vx xs 0 0.9
ry1p y1ps y1p 1k
ry1n y1ns y1n 1k
ry2p y2s y2p 1k
ry2n y2s y2n 1k
rxp xs xp 1k
rxn xs xn 1k

xdut y1p y1n y2p y2n xp xn cpp cpn cnp cnn vcm_ota vcm_in p1 p1d p2 p2d p1dh p2dh vdd vddh vss summer
xcmpp cpp cpn strobe qp qpb vdd vss strongarm
xcmpn cnp cnn strobe qn qnb vdd vss strongarm

.save v(qp) v(qn) v(strobe) v(vdd)
* Tight reltol: the comparator inputs float and 1 mV matters.
.option reltol=1e-4
.options acct
.tran 20p 14852n 0 100p

.control
run
meas tran vdv find v(vdd) at=500n
let th = vdv/2

* first setting of each ramp whose decision is 1, less half an increment
let flipp = 0
let flipn = 0
let j = 2
while j < 37
  let tw = 100n + (j + 1)*390.6n - 2n
  meas tran ts when v(strobe)=$&th rise=1 td=$&tw
  let tq = ts + 100n
  meas tran qps find v(qp) at=$&tq
  meas tran qns find v(qn) at=$&tq
  if j < 19
    if flipp = 0
      if qps > th
        let flipp = 0.1 + 0.05*(j - 2) - 0.025
      end
    end
  end
  if j > 19
    if flipn = 0
      if qns > th
        let flipn = 0.1 + 0.05*(j - 20) - 0.025
      end
    end
  end
  let j = j + 1
end

* A ramp that never flips, or flips at its first setting, leaves its offset out of range.
if flipp < 0.09
  echo "Error: comparator P does not flip between 0.1 and 0.9 steps"
end
if flipn < 0.09
  echo "Error: comparator N does not flip between -0.1 and -0.9 steps"
end
let offp = flipp - 0.5
let offn = flipn - 0.5
echo "cmp_p_offset_step = $&offp"
echo "cmp_n_offset_step = $&offn"
rusage traniter trantime tranpoints accept rejected
.endc
.end
