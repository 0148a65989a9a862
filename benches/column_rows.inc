* Column stimulus: four rows reset, exposed and converted in sequence

.param count=250n slot={264*count} hold={8*count}
.param cpd=32f texp={slot-hold-32*count-1u}

* photocurrent: stops once the row has gathered its target swing, and the shutter
* closes at the ramp start, so that the clamp also restores the swing after the
* row-select kick
.param swing0=0 swing1=0.1 swing2=0.2 swing3=0.4
.param iph0=0 iph1={8*cpd*swing1/texp} iph2={8*cpd*swing2/texp} iph3={8*cpd*swing3/texp}
vshut0 shut0 vss pwl(0 0 {32*count+1u} 0 {32*count+1.002u} 1 {slot+hold} 1 {slot+hold+2n} 0)
vshut1 shut1 vss pwl(0 0 {slot+32*count+1u} 0 {slot+32*count+1.002u} 1 {2*slot+hold} 1 {2*slot+hold+2n} 0)
vshut2 shut2 vss pwl(0 0 {2*slot+32*count+1u} 0 {2*slot+32*count+1.002u} 1 {3*slot+hold} 1 {3*slot+hold+2n} 0)
vshut3 shut3 vss pwl(0 0 {3*slot+32*count+1u} 0 {3*slot+32*count+1.002u} 1 {4*slot+hold} 1 {4*slot+hold+2n} 0)
xref0 pd0 shut0 dark0 vss reset_sample
xref1 pd1 shut1 dark1 vss reset_sample
xref2 pd2 shut2 dark2 vss reset_sample
xref3 pd3 shut3 dark3 vss reset_sample
bph0 vss pd0 i=iph0*v(shut0)*0.5*(1-tanh((v(pd0)-v(dark0)-swing0)/0.002))
bph1 vss pd1 i=iph1*v(shut1)*0.5*(1-tanh((v(pd1)-v(dark1)-swing1)/0.002))
bph2 vss pd2 i=iph2*v(shut2)*0.5*(1-tanh((v(pd2)-v(dark2)-swing2)/0.002))
bph3 vss pd3 i=iph3*v(shut3)*0.5*(1-tanh((v(pd3)-v(dark3)-swing3)/0.002))

* reset pointer one row ahead of the read pointer
xdrst0 rst0 vss vddl drive_pulse start=0 width={32*count}
xdrst1 rst1 vss vddl drive_pulse start={slot} width={32*count}
xdrst2 rst2 vss vddl drive_pulse start={2*slot} width={32*count}
xdrst3 rst3 vss vddl drive_pulse start={3*slot} width={32*count}

* read pointer: slot 0 converts row 4, reset to the dark level just before, so the
* dark row 0 is selected right after a crossing has pulled the bitline low
xdrst4 rst4 vss vddl drive_pulse start=0 width=1.5u
xdsel4 sel4 vss vddl drive_pulse start=5n width={slot-10n}
xdrwl4 rwl4 vss vddl drive_pulse start={hold} width={slot-hold-5n}
xdsel0 sel0 vss vddl drive_pulse start={slot+5n} width={slot-10n}
xdsel1 sel1 vss vddl drive_pulse start={2*slot+5n} width={slot-10n}
xdsel2 sel2 vss vddl drive_pulse start={3*slot+5n} width={slot-10n}
xdsel3 sel3 vss vddl drive_pulse start={4*slot+5n} width={slot-10n}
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
