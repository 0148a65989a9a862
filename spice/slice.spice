* Four-pixel slice with its limiters and bitline sense stage

.subckt slice vdd vddl vss ramp0 ramp1 ramp2 ramp3 rst0 rst1 rst2 rst3 rwl0 rwl1 rwl2 rwl3
+ pd0 pd1 pd2 pd3 vrst vdc vsc bl bp bn pre_n hit
xpixel0 bl ramp0 rst0 rwl0 vrst vdc vsc pd0 vdd vss pixel
xpixel1 bl ramp1 rst1 rwl1 vrst vdc vsc pd1 vdd vss pixel
xpixel2 bl ramp2 rst2 rwl2 vrst vdc vsc pd2 vdd vss pixel
xpixel3 bl ramp3 rst3 rwl3 vrst vdc vsc pd3 vdd vss pixel
xlimiter vdd vss vdc vsc bl bp bn fb limiter
xsense vdd vddl vss bl pre_n hit bp bn fb sense
.ends
