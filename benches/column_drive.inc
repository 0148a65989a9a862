* Bench drivers and instruments shared by the column decks

* logic line driven to VDDL through 1 kOhm with 2 ns edges
.subckt drive_pulse out vss vddl start=0 width=1u
vunit unit vss pwl(0 0 {start+1n} 0 {start+3n} 1 {start+width+1n} 1 {start+width+3n} 0)
bdrive line vss v=v(vddl,vss)*v(unit,vss)
rdrive line out 1k
.ends

* logic line held low by its driver
.subckt drive_low out vss vddl
rdrive out vss 1k
.ends

* logic line held high by its driver
.subckt drive_high out vss vddl
rdrive vddl out 1k
.ends

* high for the first low seconds of every period, as the ramp hold
.subckt drive_periodic out vss vddl low=2u period=66u
vunit unit vss pulse(1 0 {low} 2n 2n {period-low-2n} {period})
bdrive line vss v=v(vddl,vss)*v(unit,vss)
rdrive line out 1k
.ends

* low for the first low seconds of every period, as the precharge
.subckt drive_periodic_n out vss vddl low=2u period=66u
vunit unit vss pulse(0 1 {low} 2n 2n {period-low-2n} {period})
bdrive line vss v=v(vddl,vss)*v(unit,vss)
rdrive line out 1k
.ends

* IREF: 50 nA mirrored into iref by a PMOS on the analog supply, L=8 so that the
* delivered current holds within a few per cent as the iref node moves. The reference
* diode runs from a separate bench supply so that VDDA carries IREF once.
.subckt bench_iref vdda iref vss
vreference supply vss {vdd}
ireference gate vss 50n
xdiode gate gate supply supply sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource iref gate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

* photodiode level sampled when the exposure starts, read through an ideal
* buffer so that the instrument does not load the pixel
.subckt reset_sample pd shut dark vss
ebuffer copy vss pd vss 1
bcontrol track vss v=1-v(shut,vss)
sample copy dark track vss sample_switch
chold dark vss 1p
.model sample_switch sw vt=0.5 vh=0.1 ron=1k roff=1e14
.ends

* logic line with two pulses, for a row read twice
.subckt drive_pulse2 out vss vddl start=0 width=1u again=2u
vunit unit vss pwl(0 0 {start+1n} 0 {start+3n} 1 {start+width+1n} 1 {start+width+3n} 0
+ {again+1n} 0 {again+3n} 1 {again+width+1n} 1 {again+width+3n} 0)
bdrive line vss v=v(vddl,vss)*v(unit,vss)
rdrive line out 1k
.ends

* logic line high from the start until stop
.subckt drive_until out vss vddl stop=1u
vunit unit vss pwl(0 1 {stop+1n} 1 {stop+3n} 0)
bdrive line vss v=v(vddl,vss)*v(unit,vss)
rdrive line out 1k
.ends
