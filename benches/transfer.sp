* dashcolumn transfer bench: the slice's switching level on the ramp, against pd

.include $ROOT/spice/slice.spice
.include $ROOT/benches/column_drive.inc
.include $ROOT/benches/slice_dc.inc
* The precharge is held on and the switching level is where cmp crosses half the
* supply. With the precharge off the bitline feedback makes the slice bistable, and
* the DC solver lands on the latched branch at random.
xdpre pre_n vss vddl drive_low

vramp ramp0 vss 0.3
epd pd0 pdset vrst vss 1
vsignal pdset vss 0

* one DC sweep of the selected row's ramp a photodiode step, 0 to 200 mV above the
* dark level, then the held ramp released for its slope
.control
op
let x_level = v(ramp)
let vrst_level = v(vrst)
let half = vdd_level / 2
let top = x_level + 0.05
echo "x_v = $&x_level"
echo "vrst_v = $&vrst_level"
set half = "$&half"
set top = "$&top"
let bottom = x_level - 0.2
set bottom = "$&bottom"

* Each sweep stops 60 mV below the last trip: past the trip the solver needs
* gmin stepping at most points.
foreach pd_mv 0 20 40 60 80 100 120 140 160 180 200
  let pd_step = $pd_mv / 1000
  alter vsignal dc = $&pd_step
  dc vramp $top $bottom -0.5m
  meas dc trip find v(ramp0) when v(xslice.xpixel0.cmp)=$half cross=1
  echo "trip_$pd_mv = $&trip"
  let top = trip + 0.01
  let bottom = trip - 0.06
  set top = "$&top"
  set bottom = "$&bottom"
end

tran 20n 60u 0 1u
meas tran ramp_a find v(ramp) at=30u
meas tran ramp_b find v(ramp) at=50u
let lsb_mv = 1000 * (ramp_a - ramp_b) * 250n / 20u
echo "lsb_mv = $&lsb_mv"
.endc
.end
