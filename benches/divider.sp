bordrive divider ratio and tap time constant
.include ../cells/divider.spice
.param vdd=1.8
.param vddh=3.3

* bridge steps, 1 ns edges through about the on-resistance of one device
vstep_p step_p 0 pwl(0 0 100n 0 101n {vddh})
rsource_p step_p outp 0.5
vstep_n step_n 0 pwl(0 0 100n 0 101n {vddh})
rsource_n step_n outn 0.5

xdivider outp outn fbp fbn 0 divider

.tran 1n 2.6u 0 2n
.save v(outp) v(outn) v(fbp) v(fbn)

.control
run
meas tran node_p find v(outp) at=2.5u
meas tran tap_p find v(fbp) at=2.5u
meas tran node_n find v(outn) at=2.5u
meas tran tap_n find v(fbn) at=2.5u
let k_p = tap_p / node_p
let k_n = tap_n / node_n
let level_p = 0.6321 * tap_p
let level_n = 0.6321 * tap_n
meas tran t63_p when v(fbp)=$&level_p rise=1
meas tran t63_n when v(fbn)=$&level_n rise=1
let tau_p = (t63_p - 100.5e-9) * 1e9
let tau_n = (t63_n - 100.5e-9) * 1e9
echo "k_ratio = $&k_p"
echo "tau_ns = $&tau_p"
echo "k_ratio_n = $&k_n"
echo "tau_n_ns = $&tau_n"
.endc
.end
