Power-on reset: VDD ramps from zero, por_b held low and then released
.include ../cells/por.spice
.param ramp=5u

vvdd vdd 0 pwl(0 0 1u 0 {1u+ramp} {vdd})
* no lockout from VDDH here
xdut vdd 0 por_b 0 por

* the trim logic's reset input, two synchroniser flops behind a buffer
cload por_b 0 20f

.options acct
.control
save v(vdd) v(por_b)
tran 10n 40u 0 20n

let supply = v(vdd)[length(v(vdd)) - 1]
let v90 = 0.9 * supply
let vhalf = 0.5 * supply
meas tran tup when v(vdd)=$&v90 rise=1
meas tran trelease when v(por_b)=$&vhalf rise=1
meas tran held max v(por_b) from=0 to=$&tup
let settled = trelease + 1u
meas tran released min v(por_b) from=$&settled to=40u

let release_us = (trelease - tup) * 1e6
let high_share = released / supply
echo "release_after_supply_us = $&release_us"
echo "held_max_v = $&held"
echo "released_share = $&high_share"
rusage traniter tranpoints accept rejected
.endc
.end
