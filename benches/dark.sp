* dashcolumn dark bench: drift of a dark photodiode over the longest exposure

.include $ROOT/spice/slice.spice
.include $ROOT/benches/column_drive.inc

* slots: row 0 reset in slot 0, read in slot 127
.param count=250n slot={264*count} hold={8*count}
.param begin={hold} read={127*slot+hold} finish={129*slot}

vvdda vdda vss {vdd}
vvddl vddl vss {vddl}
vvss vss 0 0
xiref vdda iref vss bench_iref
xdsleep sleep vss vddl drive_low
xdpre pre_n vss vddl drive_low
xdidle idle vss vddl drive_low
xdreset reset vss vddl drive_high
xdramp ramp_rst vss vddl drive_periodic low={hold} period={slot}

* rst is high from the start, so that the operating point is a reset pixel. In the
* column it rises at count 1, after the previous row is deselected, and ends at
* count 7 as here.
xdrst0 rst0 vss vddl drive_until stop={7*count}

* LSB probe rows at vrst and 200 mV above, converted in slots 127 and 128
epd1 pd1 vss vrst vss 1
epd2 pd2 bright vrst vss 1
vbright bright vss 0.2
xdsel1 sel1 vss vddl drive_pulse start={127*slot+hold} width={slot-hold-5n}
xdsel2 sel2 vss vddl drive_pulse start={128*slot+hold} width={slot-hold-5n}

xbias vdda vddc vddl vss iref sleep bp bn nramp ix vrst bias
xramp vddc vddl vss ramp ramp_rst nramp ix ramp
xrowsel0 vddc vddl vss ramp ramp_r0 idle rowsel
xrowsel1 vddc vddl vss ramp ramp_r1 sel1 rowsel
xrowsel2 vddc vddl vss ramp ramp_r2 sel2 rowsel
xrowsel3 vddc vddl vss ramp ramp_r3 idle rowsel
xslice vddc vddl vss ramp_r0 ramp_r1 ramp_r2 ramp_r3 rst0 idle idle reset idle idle idle idle
+ pd0 pd1 pd2 pd3 vrst vdc vsc bl bp bn pre_n hit slice
xleak vddc vddl vss bl vdc vsc vrst ramp leak
chit hit vss 10f

.csparam vdd_level={vdd} count_s={count} slot_s={slot} begin_s={begin} read_s={read} finish_s={finish}
.save v(pd0) v(ramp) v(vrst) v(xslice.xpixel1.cmp) v(xslice.xpixel2.cmp)

.control
* ngspice puts gmin (1e-12 S by default) across every junction, which on pd is some
* 0.4 pA each way, far more than the junction's own leakage below 70 C.
option gmin=1e-18

* Nothing switches for most of the 8.4 ms, so the step is held to 1 us: the solver
* would otherwise take steps of 100 us across the exposure.
set finish = "$&finish_s"
tran 10n $finish 0 1u

* drift from the reset slot's ramp start to the read slot's
set begin = "$&begin_s"
set read = "$&read_s"
let first = begin_s + 1m
set first = "$&first"
meas tran pd_begin find v(pd0) at=$begin
meas tran pd_first find v(pd0) at=$first
meas tran pd_read find v(pd0) at=$read
meas tran vrst_level find v(vrst) at=$begin
let x_level = v(ramp)[0]
let dark_rate_mv_per_ms = 1000 * (pd_first - pd_begin)
let dark_drift_mv = 1000 * (pd_read - pd_begin)

* LSB from the probe rows' crossings
let half = vdd_level / 2
let second = read_s + slot_s
set half = "$&half"
set second = "$&second"
meas tran time_dark when v(xslice.xpixel1.cmp)=$half rise=1 td=$read
meas tran time_bright when v(xslice.xpixel2.cmp)=$half rise=1 td=$second
meas tran level_dark find v(ramp) at=$&time_dark
meas tran level_bright find v(ramp) at=$&time_bright
let counts = (time_bright - second - time_dark + read_s) / count_s
let switching_span_mv = 1000 * (level_dark - level_bright)
let ramp_slope_mv = switching_span_mv / counts
let lsb_mv = 200 / counts
let dark_drift_lsb = dark_drift_mv / lsb_mv

echo "vrst_v = $&vrst_level"
echo "x_v = $&x_level"
echo "pd_start_v = $&pd_begin"
echo "pd_end_v = $&pd_read"
echo "dark_rate_mv_per_ms = $&dark_rate_mv_per_ms"
echo "switching_span_mv = $&switching_span_mv"
echo "ramp_slope_mv = $&ramp_slope_mv"
echo "lsb_mv = $&lsb_mv"
echo "dark_drift_mv = $&dark_drift_mv"
echo "dark_drift_lsb = $&dark_drift_lsb"
.endc
.end
