* dashcolumn margin bench: ramp distance from the start level x down to a dark pixel's switching level

.include $ROOT/spice/slice.spice
.include $ROOT/benches/column_drive.inc
.include $ROOT/benches/slice_dc.inc
xdpre pre_n vss vddl drive_low

vramp ramp0 vss 0.3
epd pd0 vss vrst vss 1

* The dark pixel sits exactly at vrst, without the reset injection and the select
* kick, which both pull it darker and widen the margin. A negative margin means the
* pixel has crossed before the ramp starts and reads 0.
.control
op
let x_level = v(ramp)
let half = vdd_level / 2
let top = x_level + 0.02
let bottom = x_level - 0.2
set half = "$&half"
set top = "$&top"
set bottom = "$&bottom"
set x_level = "$&x_level"
* a 5 mV sweep finds the switching level and a 0.25 mV sweep around it reads it
dc vramp $top $bottom -5m
meas dc coarse find v(ramp0) when v(xslice.xpixel0.cmp)=$half cross=1
let top = coarse + 0.006
let bottom = coarse - 0.006
set top = "$&top"
set bottom = "$&bottom"
dc vramp $top $bottom -0.25m
meas dc trip find v(ramp0) when v(xslice.xpixel0.cmp)=$half cross=1
let margin_mv = 1000 * ($x_level - trip)
echo "x_v = $x_level"
echo "margin_mv = $&margin_mv"
.endc
.end
