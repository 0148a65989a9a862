* dashcolumn noise bench: comparator noise at the dark end, input-referred estimate from .noise

.include $ROOT/spice/slice.spice
.include $ROOT/benches/column_drive.inc
.include $ROOT/benches/slice_dc.inc
xdpre pre_n vss vddl drive_low

* ramp of row 0 set below the held ramp (x) by vstep, photodiode at vrst
eramp ramp0 rampset ramp vss 1
vstep rampset vss 0
epd pd0 pdset vrst vss 1
vsignal pdset vss dc 0 ac 1

* Dark pixel (pd at vrst) with its ramp swept to the point where cmp sits
* halfway, then .noise from vsignal to cmp. The precharge is held on so that
* the read port cannot latch the stack off.
.control
dc vstep 0 -0.1 -0.1m
let half = vdd_level / 2
meas dc step_trip when v(xslice.xpixel0.cmp)=$&half rise=1
alter vstep dc = $&step_trip
ac dec 10 10 1e9
meas ac gain find vm(xslice.xpixel0.cmp) at=10
noise v(xslice.xpixel0.cmp) vsignal dec 20 10 1e9
setplot noise2
let input_noise_mv = 1000 * onoise_total / ac1.gain
echo "input_noise_mv = $&input_noise_mv"
echo "noise_gain = $&ac1.gain"
.endc
.end
