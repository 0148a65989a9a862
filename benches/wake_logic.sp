* dashcolumn wake-up bench with the conversion logic: a long sleep in light, release,
* and the first valid row against a settled one

.include $ROOT/spice/slice.spice
.include $ROOT/spice/column.spice
.include $ROOT/benches/column_drive.inc
.include $ROOT/benches/logic_drive.inc
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param count=250n release=5u cpd=37f
.param window={264*count+8*count-32*count-1u}

* Light on rows 0 to 2 all along, for a 0.1 V swing over one exposure. A long sleep
* in light leaves VDDC, vrst, x and the floating photodiodes at 0 V.
.param iph={cpd*0.105/window}
iph0 vss pd0 {iph}
iph1 vss pd1 {iph}
iph2 vss pd2 {iph}
.ic v(xcol.vddc)=0 v(xcol.vrst)=0 v(xcol.xramp.x)=0 v(pd0)=0 v(pd1)=0 v(pd2)=0

* supplies, reference and system lines
vvdda vdda vss {vdd}
vvddl vddl vss {vddl}
vvss vss 0 0
xiref vdda iref vss bench_iref
xdsleep sleep vss vddl drive_until stop={release}
xdreset reset_n vss vddl drive_pulse start=100n width=1

xlogic vddl vss reset_n sleep hit
+ sel0 sel1 sel2 sel3 sel4 sel5 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rst0 rst1 rst2 rst3 rst4 rst5
+ pre_n ramp_rst valid code7 code6 code5 code4 code3 code2 code1 code0 others logic_drive

* rows 6 to 15 stay unselected in this record, and the others flag shows it
xcol vdda vddl vss iref sleep ramp_rst pre_n hit ramp
+ sel0 sel1 sel2 sel3 sel4 sel5 idle idle idle idle idle idle idle idle idle idle
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 idle idle idle idle idle idle idle idle idle idle
+ rst0 rst1 rst2 rst3 rst4 rst5 idle idle idle idle idle idle idle idle idle idle
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 column
xdidle idle vss vddl drive_low
chit hit vss 10f

.save v(hit) v(ramp_rst) v(ramp) v(sleep) v(pd0) v(pd1) v(pd2) v(valid) v(others)
+ v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

.control
set wr_singlescale
set wr_vecnames
tran 5n 277u 0 50n
wrdata wake_logic.dat v(hit) v(ramp_rst) v(ramp) v(sleep) v(pd0) v(pd1) v(pd2) v(valid) v(others)
+ v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
