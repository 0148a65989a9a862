* Column stimulus with the conversion logic in the loop: four rows converted

* The logic leaves reset at 0.1 us and waits out t_wake, so its first slot starts
* on the clock edge at first. That slot resets row 0 alone, and each later slot
* reads one row and resets the next.
.param count=250n slot={264*count} hold={8*count}
.param first={30*count}
.param cpd=37f window={slot+hold-32*count-1u}

* photocurrents
* The light is on for the whole exposure, conversion included. A bench can't run the
* lead of 16 slots, so each photodiode gets its swing (plus about 5 mV of row-select
* kick) from a larger current between its reset and its ramp start, a compressed early
* exposure. From the ramp start to the end of the read slot the current drops to the
* rate of that swing spread over the lead. Both are sized on the nominal photodiode node.
* Row 0 crosses, so the dark row 1 is selected right after a crossing has pulled the
* bitline low.
.param lead=16 kick=5m
.param iph0={cpd*(0.2+kick)/window} iph2={cpd*(0.1+kick)/window} iph3={cpd*(0.4+kick)/window}
.param rate0={cpd*0.2/(lead*slot)} rate2={cpd*0.1/(lead*slot)} rate3={cpd*0.4/(lead*slot)}
iph0 vss pd0 pwl(0 0 {first+32*count+1u} 0 {first+32*count+1.002u} {iph0} {first+slot+hold} {iph0}
+ {first+slot+hold+2n} {rate0} {first+2*slot} {rate0} {first+2*slot+2n} 0)
iph2 vss pd2 pwl(0 0 {first+2*slot+32*count+1u} 0 {first+2*slot+32*count+1.002u} {iph2} {first+3*slot+hold} {iph2}
+ {first+3*slot+hold+2n} {rate2} {first+4*slot} {rate2} {first+4*slot+2n} 0)
iph3 vss pd3 pwl(0 0 {first+3*slot+32*count+1u} 0 {first+3*slot+32*count+1.002u} {iph3} {first+4*slot+hold} {iph3}
+ {first+4*slot+hold+2n} {rate3} {first+5*slot} {rate3} {first+5*slot+2n} 0)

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

* rows 6 to 15 stay unselected in this record, and the others flag shows it
xcol vdda vddl vss iref sleep ramp_rst pre_n hit ramp
+ sel0 sel1 sel2 sel3 sel4 sel5 idle idle idle idle idle idle idle idle idle idle
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 idle idle idle idle idle idle idle idle idle idle
+ rst0 rst1 rst2 rst3 rst4 rst5 idle idle idle idle idle idle idle idle idle idle
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 column
xdidle idle vss vddl drive_low
chit hit vss 10f
