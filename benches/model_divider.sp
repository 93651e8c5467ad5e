model bench: divider ratio and string resistance at DC, tap time constant from a step
.include ../cells/divider.spice

* the DC value for the operating point, the step for the transient
vstep_p step_p 0 dc {vddh} pwl(0 0 100n 0 101n {vddh})
vstep_n step_n 0 dc {vddh} pwl(0 0 100n 0 101n {vddh})
xdivider step_p step_n fbp fbn 0 divider

.control
op
let ratio = v(fbp)/v(step_p)
let total = -v(step_p)/i(vstep_p)
echo "ratio = $&ratio"
echo "r_total = $&total"
* each analysis makes a plot of its own, so the level is kept as a variable
let level = 0.6321*v(fbp)
set level = "$&level"
tran 0.5n 1.5u 0 1n
meas tran t63 when v(fbp)=$level rise=1
let tau = t63 - 100.5e-9
echo "tau = $&tau"
.endc
.end
