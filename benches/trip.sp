* dashcolumn trip bench: switching point of a mid-scale pixel, referred to the photodiode

.include $ROOT/spice/slice.spice
.include $ROOT/benches/column_drive.inc
.include $ROOT/benches/slice_dc.inc
xdpre pre_n vss vddl drive_low

* Ramp and photodiode are set absolutely, so that the spread of the bias and
* ramp replicas, common to the whole column, stays out of the pixel figure.
* 0.32 V is the nominal mid-scale crossing level at tt.
vramp ramp0 vss 0.32
vsignal pd0 vss 0.9

* The switching point is where cmp crosses half the supply. The precharge is
* held on, so the bitline and the feedback device stay up and the sweep sees
* the comparator with its limiters rather than the latched read port.
* A 5 mV sweep finds it and a 0.25 mV sweep over 12 mV around it reads it, which
* takes a seventh of the points of one fine sweep over the whole range.
.control
let half = vdd_level / 2
dc vsignal 0.9 0.3 -5m
meas dc coarse when v(xslice.xpixel0.cmp)=$&half rise=1
let top = coarse + 0.006
let bottom = coarse - 0.006
set top = "$&top"
set bottom = "$&bottom"
dc vsignal $top $bottom -0.25m
meas dc trip when v(xslice.xpixel0.cmp)=$&half rise=1
let trip_mv = 1000 * trip
echo "trip_mv = $&trip_mv"
.endc
.end
