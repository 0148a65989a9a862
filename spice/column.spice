* dashcolumn: sixteen pixels, 112 leakage rows, ramp, bias and row selects

.subckt column vdda vddl vss iref sleep ramp_rst pre_n hit ramp
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rst0 rst1 rst2 rst3 rst4 rst5 rst6 rst7 rst8 rst9 rst10 rst11 rst12 rst13 rst14 rst15
+ pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
xbias vdda vddc vddl vss iref sleep bp bn nramp ix vrst bias
xramp vddc vddl vss ramp ramp_rst nramp ix ramp
xleak vddc vddl vss bl vdc vsc vrst ramp leak

* row selects
xrowsel0 vddc vddl vss ramp ramp_r0 sel0 rowsel
xrowsel1 vddc vddl vss ramp ramp_r1 sel1 rowsel
xrowsel2 vddc vddl vss ramp ramp_r2 sel2 rowsel
xrowsel3 vddc vddl vss ramp ramp_r3 sel3 rowsel
xrowsel4 vddc vddl vss ramp ramp_r4 sel4 rowsel
xrowsel5 vddc vddl vss ramp ramp_r5 sel5 rowsel
xrowsel6 vddc vddl vss ramp ramp_r6 sel6 rowsel
xrowsel7 vddc vddl vss ramp ramp_r7 sel7 rowsel
xrowsel8 vddc vddl vss ramp ramp_r8 sel8 rowsel
xrowsel9 vddc vddl vss ramp ramp_r9 sel9 rowsel
xrowsel10 vddc vddl vss ramp ramp_r10 sel10 rowsel
xrowsel11 vddc vddl vss ramp ramp_r11 sel11 rowsel
xrowsel12 vddc vddl vss ramp ramp_r12 sel12 rowsel
xrowsel13 vddc vddl vss ramp ramp_r13 sel13 rowsel
xrowsel14 vddc vddl vss ramp ramp_r14 sel14 rowsel
xrowsel15 vddc vddl vss ramp ramp_r15 sel15 rowsel

* rows 0 to 3 in the drawn slice
xslice vddc vddl vss ramp_r0 ramp_r1 ramp_r2 ramp_r3 rst0 rst1 rst2 rst3 rwl0 rwl1 rwl2 rwl3
+ pd0 pd1 pd2 pd3 vrst vdc vsc bl bp bn pre_n hit slice

* rows 4 to 15
xpixel4 bl ramp_r4 rst4 rwl4 vrst vdc vsc pd4 vddc vss pixel
xpixel5 bl ramp_r5 rst5 rwl5 vrst vdc vsc pd5 vddc vss pixel
xpixel6 bl ramp_r6 rst6 rwl6 vrst vdc vsc pd6 vddc vss pixel
xpixel7 bl ramp_r7 rst7 rwl7 vrst vdc vsc pd7 vddc vss pixel
xpixel8 bl ramp_r8 rst8 rwl8 vrst vdc vsc pd8 vddc vss pixel
xpixel9 bl ramp_r9 rst9 rwl9 vrst vdc vsc pd9 vddc vss pixel
xpixel10 bl ramp_r10 rst10 rwl10 vrst vdc vsc pd10 vddc vss pixel
xpixel11 bl ramp_r11 rst11 rwl11 vrst vdc vsc pd11 vddc vss pixel
xpixel12 bl ramp_r12 rst12 rwl12 vrst vdc vsc pd12 vddc vss pixel
xpixel13 bl ramp_r13 rst13 rwl13 vrst vdc vsc pd13 vddc vss pixel
xpixel14 bl ramp_r14 rst14 rwl14 vrst vdc vsc pd14 vddc vss pixel
xpixel15 bl ramp_r15 rst15 rwl15 vrst vdc vsc pd15 vddc vss pixel

* column wires over the sixteen transistor rows, 10 um a row at 0.15 fF/um
cwire_bl bl vss 24f
cwire_ramp ramp vss 24f
cwire_vdc vdc vss 24f
cwire_vsc vsc vss 24f
cwire_vrst vrst vss 24f
.ends
