* dashcolumn crosstalk bench: a mid-scale row read right after, and reset during, a read row
* that is dark, at full scale or over range, with the conversion logic in the loop

.include $ROOT/spice/slice.spice
.include $ROOT/spice/column.spice
.include $ROOT/benches/column_drive.inc
.include $ROOT/benches/logic_drive.inc
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* The logic leaves reset at 0.1 us and waits out t_wake, so its first slot starts on
* the clock edge at first. With the reset pointer one row ahead, slot k resets logic
* row k in its hold and reads row k-1, and a reset ends at count 7 of its slot.
.param count=250n slot={264*count} hold={8*count} first={30*count}
.param cpd=37f exposure={slot+count}

* read order: dark, victim, full scale, victim, over range, victim
* The three victims sit on drawn rows 1 to 3 of the slice, so that they differ only in
* the row before them. The aggressors take rows 0, 4 and 5.

* photocurrents, on from the first slot
* Each victim gets a real exposure of one slot at a constant 0.1 V a slot. The over-range
* row gets 0.4 V a slot and never crosses. The full-scale row can't cross with a lead of
* one, so it gets a compressed early exposure to 0.2 V and then the rate of a lead of 16.
.param victim={cpd*0.1/exposure} over={cpd*0.4/exposure}
.param lead=16 kick=5m full_begin={first+2*slot+7*count+1u} full_start={first+3*slot+hold}
.param full={cpd*(0.2+kick)/(full_start-full_begin)} full_late={cpd*0.2/(lead*slot)}
iafter_dark vss pd_after_dark pwl(0 0 {first} 0 {first+2n} {victim})
iafter_full vss pd_after_full pwl(0 0 {first} 0 {first+2n} {victim})
iafter_over vss pd_after_over pwl(0 0 {first} 0 {first+2n} {victim})
iover vss pd_over pwl(0 0 {first} 0 {first+2n} {over})
ifull vss pd_full pwl(0 0 {full_begin} 0 {full_begin+2n} {full} {full_start} {full}
+ {full_start+2n} {full_late})

* supplies, reference and system lines
vvdda vdda vss {vdd}
vvddl vddl vss {vddl}
vvss vss 0 0
xiref vdda iref vss bench_iref
xdsleep sleep vss vddl drive_low
xdreset reset_n vss vddl drive_pulse start=100n width=1

xlogic vddl vss reset_n sleep hit
+ sel0 sel1 sel2 sel3 sel4 sel5 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rst0 rst1 rst2 rst3 rst4 rst5
+ pre_n ramp_rst valid code7 code6 code5 code4 code3 code2 code1 code0 others logic_drive

* logic rows 0 to 5 on column rows 0 1 4 2 5 3; rows 6 to 15 stay unselected
xcol vdda vddl vss iref sleep ramp_rst pre_n hit ramp
+ sel0 sel1 sel3 sel5 sel2 sel4 idle idle idle idle idle idle idle idle idle idle
+ rwl0 rwl1 rwl3 rwl5 rwl2 rwl4 idle idle idle idle idle idle idle idle idle idle
+ rst0 rst1 rst3 rst5 rst2 rst4 idle idle idle idle idle idle idle idle idle idle
+ pd_dark pd_after_dark pd_after_full pd_after_over pd_full pd_over
+ pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 column
xdidle idle vss vddl drive_low
chit hit vss 10f

.save v(hit) v(ramp_rst) v(ramp) v(xcol.xramp.x) v(xcol.vsc) v(valid) v(others)
+ v(pd_after_dark) v(pd_after_full) v(pd_after_over)
+ v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

.control
set wr_singlescale
set wr_vecnames
tran 5n 470u 0 10n
wrdata crosstalk.dat v(hit) v(ramp_rst) v(ramp) v(xcol.xramp.x) v(xcol.vsc) v(valid) v(others)
+ v(pd_after_dark) v(pd_after_full) v(pd_after_over)
+ v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
