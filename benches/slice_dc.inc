* Slice held at a DC point: row 0 selected, its ramp and photodiode set by the bench

vvdda vdda vss {vdd}
vvddl vddl vss {vddl}
vvss vss 0 0
xiref vdda iref vss bench_iref
xdsleep sleep vss vddl drive_low
* held through DC and noise analyses, released at 20 us in a transient
xdhold ramp_rst vss vddl drive_until stop=20u
xdrwl rwl0 vss vddl drive_high
xdidle idle vss vddl drive_low
xdramp_idle ramp_idle vss vddl drive_high

xbias vdda vddc vddl vss iref sleep bp bn nramp ix vrst bias
xramp vddc vddl vss ramp ramp_rst nramp ix ramp
xslice vddc vddl vss ramp0 ramp_idle ramp_idle ramp_idle idle idle idle idle rwl0 idle idle idle
+ pd0 pd1 pd2 pd3 vrst vdc vsc bl bp bn pre_n hit slice
xleak vddc vddl vss bl vdc vsc vrst ramp leak
chit hit vss 10f

.nodeset v(bl)={vdd} v(hit)=0 v(xslice.xpixel0.cmp)=0
.csparam vdd_level={vdd} vddl_level={vddl}
