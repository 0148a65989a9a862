* dashcolumn bias block bench: reference currents after release, the bias block alone

.include $ROOT/benches/column_drive.inc

vvdda vdda vss {vdd}
vvddl vddl vss {vddl}
vvss vss 0 0
xiref vdda iref_source vss bench_iref
viref iref_source iref 0
xdsleep sleep vss vddl drive_until stop=2u

xbias vdda vddc vddl vss iref sleep bp bn nramp ix vrst bias

* replicas of the loads, each drain held at a level that its real load sees
* ramp sink, five units as the old nramp diode, at the mid-ramp level
xsink sink nramp vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 m=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
vsink sink vss 0.3
* x sink, sixteen units, drain at x one VSG below VDDC
xxsink xsink ix vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
vxsink xsink vss 0.3
* limiter units with their drains at the line levels
xm9 m9 bn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
em9 m9s vss bn vss 1
vm9 m9s m9 0
xm7 m7 bp vddc vddc sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
em7 m7s vss bp vss 1
vm7 m7 m7s 0
* one M4 copy at vrst
xm4 m4 vrst vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
em4 m4s vss vrst vss 1
vm4 m4s m4 0

.save i(viref) i(vsink) i(vxsink) i(vm9) i(vm7) i(vm4) i(vvdda) v(nramp) v(bn) v(bp) v(ix) v(vrst) v(vddc)

.control
tran 50n 40u 0 100n
meas tran iref_a avg i(viref) from=35u to=39u
meas tran sink_a avg i(vsink) from=35u to=39u
meas tran xsink_a avg i(vxsink) from=35u to=39u
meas tran m9_a avg i(vm9) from=35u to=39u
meas tran m7_a avg i(vm7) from=35u to=39u
meas tran m4_a avg i(vm4) from=35u to=39u
meas tran idd_a avg i(vvdda) from=30u to=39u
let iref_na = 1e9 * iref_a
let nramp_ref_na = -1e9 * sink_a
let x_sink_na = -1e9 * xsink_a
let bn_unit_na = 1e9 * m9_a
let bp_unit_na = 1e9 * m7_a
let vrst_unit_na = 1e9 * m4_a
let idd_na = -1e9 * idd_a
echo "iref_na = $&iref_na"
echo "nramp_ref_na = $&nramp_ref_na"
let nramp_against_iref_pct = 100 * (2 * nramp_ref_na / iref_na - 1)
echo "nramp_against_iref_pct = $&nramp_against_iref_pct"
echo "x_sink_na = $&x_sink_na"
echo "bn_unit_na = $&bn_unit_na"
echo "bp_unit_na = $&bp_unit_na"
echo "vrst_unit_na = $&vrst_unit_na"
echo "idd_na = $&idd_na"
.endc
.end
