* dashcolumn trip bench: switching point of a mid-scale pixel, referred to the photodiode

.include $ROOT/spice/slice.spice
.include $ROOT/benches/column_drive.inc
.param ramp_step=0.15
.include $ROOT/benches/slice_dc.inc
xdpre pre_n vss vddl drive_high

* The sweep runs from bright to dark, as the falling ramp does, because the
* bitline feedback latches the comparator once it has flipped.
.control
dc vsignal 0.3 -0.1 -0.5m
let half = vddl_level / 2
meas dc trip when v(hit)=$&half rise=1
let trip_mv = 1000 * trip
echo "trip_mv = $&trip_mv"
.endc
.end
