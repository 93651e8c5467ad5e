bordrive undervoltage lockout: VDD ramped slowly down and back up with VDDH steady
.include ../cells/uvlo.spice

* VDD falls to 0.9 V and returns at 10 mV/us, slow against the cell's own time constants
.param bottom=0.9 slope=10k
.param fall_end={10u + (vdd - bottom)/slope} rise_end={fall_end + 10u + (vdd - bottom)/slope}
.csparam fall_end={fall_end} rise_end={rise_end}

vsupply_l vdd 0 pwl(0 0 0.5u {vdd} 10u {vdd} {fall_end} {bottom} {fall_end+10u} {bottom} {rise_end} {vdd})
vsupply_h vddh 0 pwl(0 0 0.5u {vddh})

xdut vdd vddh 0 lockout uvlo
* two gate drivers' hold inputs
clockout lockout 0 30f

.options acct
.tran 10n {rise_end + 5u} 0 100n
.save v(vdd) v(vddh) v(lockout) i(vsupply_h)

.control
run
rusage totiter traniter accept rejected trantime
meas tran vddh_level find v(vddh) at=5u
let half = vddh_level / 2
meas tran held_before max v(lockout) from=8u to=10u
meas tran trip_time when v(lockout)=$&half rise=1 td=10u
meas tran release_time when v(lockout)=$&half fall=1 td=$&fall_end
meas tran trip_v find v(vdd) at=trip_time
meas tran release_v find v(vdd) at=release_time
meas tran supply_up avg i(vsupply_h) from=8u to=10u
let hysteresis_v = release_v - trip_v
let supply_ua = -supply_up * 1e6
let early_share = held_before / vddh_level
echo "trip_v = $&trip_v"
echo "release_v = $&release_v"
echo "hysteresis_v = $&hysteresis_v"
echo "supply_ua = $&supply_ua"
echo "lockout_before_share = $&early_share"
.endc
.end
