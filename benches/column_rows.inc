* Column stimulus: four rows reset, exposed and converted in sequence

.param count=250n slot={264*count} hold={8*count}
.param cpd=37f window={slot+hold-32*count-1u}

* photocurrents
* The light is on for the whole exposure, conversion included. A bench can't run the
* lead of 16 slots, so each photodiode gets its swing (plus about 5 mV of row-select
* kick) from a larger current between its reset and its ramp start, a compressed early
* exposure. From the ramp start to the end of the read slot the current drops to the
* rate of that swing spread over the lead. Both are sized on the nominal photodiode
* node, and the post script prints what the corner makes of them.
.param lead=16 kick=5m
.param iph1={cpd*(0.1+kick)/window} iph2={cpd*(0.2+kick)/window} iph3={cpd*(0.4+kick)/window}
.param rate1={cpd*0.1/(lead*slot)} rate2={cpd*0.2/(lead*slot)} rate3={cpd*0.4/(lead*slot)}
iph1 vss pd1 pwl(0 0 {slot+32*count+1u} 0 {slot+32*count+1.002u} {iph1} {2*slot+hold} {iph1}
+ {2*slot+hold+2n} {rate1} {3*slot} {rate1} {3*slot+2n} 0)
iph2 vss pd2 pwl(0 0 {2*slot+32*count+1u} 0 {2*slot+32*count+1.002u} {iph2} {3*slot+hold} {iph2}
+ {3*slot+hold+2n} {rate2} {4*slot} {rate2} {4*slot+2n} 0)
iph3 vss pd3 pwl(0 0 {3*slot+32*count+1u} 0 {3*slot+32*count+1.002u} {iph3} {4*slot+hold} {iph3}
+ {4*slot+hold+2n} {rate3} {5*slot} {rate3} {5*slot+2n} 0)

* reset pointer one row ahead of the read pointer, each reset from count 1 to count 7
* of its slot as the logic gives it
xdrst0 rst0 vss vddl drive_pulse start={count} width={6*count}
xdrst1 rst1 vss vddl drive_pulse start={slot+count} width={6*count}
xdrst2 rst2 vss vddl drive_pulse start={2*slot+count} width={6*count}
xdrst3 rst3 vss vddl drive_pulse start={3*slot+count} width={6*count}

* read pointer: slot 0 converts row 4, reset to the dark level just before, so the
* dark row 0 is selected right after a crossing has pulled the bitline low
xdrst4 rst4 vss vddl drive_pulse start=0 width=1.5u
xdsel4 sel4 vss vddl drive_pulse start={hold} width={slot-hold-5n}
xdrwl4 rwl4 vss vddl drive_pulse start={hold} width={slot-hold-5n}
xdsel0 sel0 vss vddl drive_pulse start={slot+hold} width={slot-hold-5n}
xdsel1 sel1 vss vddl drive_pulse start={2*slot+hold} width={slot-hold-5n}
xdsel2 sel2 vss vddl drive_pulse start={3*slot+hold} width={slot-hold-5n}
xdsel3 sel3 vss vddl drive_pulse start={4*slot+hold} width={slot-hold-5n}
xdrwl0 rwl0 vss vddl drive_pulse start={slot+hold} width={slot-hold-5n}
xdrwl1 rwl1 vss vddl drive_pulse start={2*slot+hold} width={slot-hold-5n}
xdrwl2 rwl2 vss vddl drive_pulse start={3*slot+hold} width={slot-hold-5n}
xdrwl3 rwl3 vss vddl drive_pulse start={4*slot+hold} width={slot-hold-5n}

* supplies and common controls
vvdda vdda vss {vdd}
vvddl vddl vss {vddl}
vvss vss 0 0
xiref vdda iref vss bench_iref
xdsleep sleep vss vddl drive_low
xdramp ramp_rst vss vddl drive_periodic low={hold} period={slot}
xdpre pre_n vss vddl drive_periodic_n low={hold} period={slot}

xcol vdda vddl vss iref sleep ramp_rst pre_n hit ramp
+ sel0 sel1 sel2 sel3 sel4 idle idle idle idle idle idle idle idle idle idle idle
+ rwl0 rwl1 rwl2 rwl3 rwl4 idle idle idle idle idle idle idle idle idle idle idle
+ rst0 rst1 rst2 rst3 rst4 idle idle idle idle idle idle idle idle idle idle idle
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 column
xdidle idle vss vddl drive_low
chit hit vss 10f
