* dashcolumn sleep bench: analog-supply current in power-down, from a transient

.include $ROOT/spice/slice.spice
.include $ROOT/spice/column.spice
.include $ROOT/benches/column_drive.inc

vvdda vdda vss {vdd}
vvddl vddl vss {vddl}
vvss vss 0 0
xiref vdda iref vss bench_iref

* awake for 5 us, then asleep: every rst, sel and rwl low, ramp held
xdsleep sleep vss vddl drive_pulse start=5u width=1
xdramp ramp_rst vss vddl drive_high
xdpre pre_n vss vddl drive_high
xdidle idle vss vddl drive_low

xcol vdda vddl vss iref sleep ramp_rst pre_n hit ramp
+ idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle
+ idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle
+ idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 column
chit hit vss 10f

.save i(vvdda) v(xcol.vddc)

.control
tran 100n 500u 0 1u
meas tran idd avg i(vvdda) from=400u to=500u
meas tran vddc_end find v(xcol.vddc) at=500u
let idd_na = -1e9 * idd
echo "idd_na = $&idd_na"
echo "vddc_asleep_v = $&vddc_end"
.endc
.end
