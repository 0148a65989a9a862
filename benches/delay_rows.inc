* Delay stimulus: five conversions from dark to full scale, rows 0 1 2 3 0

.param count=250n slot={264*count} hold={8*count}
.param cpd=37f window={slot+hold-32*count-1u}

* photocurrents, for swings of 0.05, 0.1, 0.15 and, on row 0's second read, 0.2 V;
* the first read of row 0 is dark
* The light is on for the whole exposure, conversion included. A bench can't run the
* lead of 16 slots, so each photodiode gets its swing (plus about 5 mV of row-select
* kick) from a larger current between its reset and its ramp start, a compressed early
* exposure. From the ramp start to the end of the read slot the current drops to the
* rate of that swing spread over the lead. Both are sized on the nominal photodiode node.
.param lead=16 kick=5m
.param iph_unit={cpd/window} rate_unit={cpd/(lead*slot)}
iph0 vss pd0 pwl(0 0 {4*slot+32*count+1u} 0 {4*slot+32*count+1.002u} {iph_unit*(0.2+kick)}
+ {5*slot+hold} {iph_unit*(0.2+kick)} {5*slot+hold+2n} {rate_unit*0.2} {6*slot} {rate_unit*0.2} {6*slot+2n} 0)
iph1 vss pd1 pwl(0 0 {slot+32*count+1u} 0 {slot+32*count+1.002u} {iph_unit*(0.05+kick)}
+ {2*slot+hold} {iph_unit*(0.05+kick)} {2*slot+hold+2n} {rate_unit*0.05} {3*slot} {rate_unit*0.05} {3*slot+2n} 0)
iph2 vss pd2 pwl(0 0 {2*slot+32*count+1u} 0 {2*slot+32*count+1.002u} {iph_unit*(0.1+kick)}
+ {3*slot+hold} {iph_unit*(0.1+kick)} {3*slot+hold+2n} {rate_unit*0.1} {4*slot} {rate_unit*0.1} {4*slot+2n} 0)
iph3 vss pd3 pwl(0 0 {3*slot+32*count+1u} 0 {3*slot+32*count+1.002u} {iph_unit*(0.15+kick)}
+ {4*slot+hold} {iph_unit*(0.15+kick)} {4*slot+hold+2n} {rate_unit*0.15} {5*slot} {rate_unit*0.15} {5*slot+2n} 0)

* reset pointer one row ahead of the read pointer, each reset from count 1 to count 7
* of its slot as the logic gives it
xdrst0 rst0 vss vddl drive_pulse2 start={count} width={6*count} again={4*slot+count}
xdrst1 rst1 vss vddl drive_pulse start={slot+count} width={6*count}
xdrst2 rst2 vss vddl drive_pulse start={2*slot+count} width={6*count}
xdrst3 rst3 vss vddl drive_pulse start={3*slot+count} width={6*count}

* read pointer: slot 0 runs the ramp with no row selected
xdsel0 sel0 vss vddl drive_pulse2 start={slot+hold} width={slot-hold-5n} again={5*slot+hold}
xdsel1 sel1 vss vddl drive_pulse start={2*slot+hold} width={slot-hold-5n}
xdsel2 sel2 vss vddl drive_pulse start={3*slot+hold} width={slot-hold-5n}
xdsel3 sel3 vss vddl drive_pulse start={4*slot+hold} width={slot-hold-5n}
xdrwl0 rwl0 vss vddl drive_pulse2 start={slot+hold} width={slot-hold-5n} again={5*slot+hold}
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
+ sel0 sel1 sel2 sel3 idle idle idle idle idle idle idle idle idle idle idle idle
+ rwl0 rwl1 rwl2 rwl3 idle idle idle idle idle idle idle idle idle idle idle idle
+ rst0 rst1 rst2 rst3 idle idle idle idle idle idle idle idle idle idle idle idle
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 column
xdidle idle vss vddl drive_low
chit hit vss 10f
