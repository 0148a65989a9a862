* dashcolumn row select for one ramp_r line
.subckt rowsel vdd vddl vss ramp ramp_r sel

* select inverter
XIN sel_n sel vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIP sel_n sel vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* transmission gate
* The NMOS gate sits a few hundred mV below its ramp-side source when off, and the long
* channel keeps 128 idle cells far below the ramp sink current at ff_hot. The PMOS gate
* sits at VDDL when off, a volt above both of its sides.
XTN ramp_r sel ramp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* The PMOS well is at VDDC, as the pull-up's. With the well at VDDL, the 1.7 V across the
* ramp-side junctions of 128 idle rows leaked 10 to 20 fC onto the floating ramp in every
* slot, and x could not work that charge off within the hold.
XTP ramp_r sel_n ramp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* idle pull-up to VDDC
* An idle ramp_r at VDDL put 1.5 V of M3 gate swing, about 0.2 pC, onto the ramp and x
* at every row select, and the rest of it carried from row to row, so a freshly woken
* column converted 2 codes below a running one. At VDDC the swing is 0.3 to 0.55 V.
* With M3 at L=3 an idle comparator then conducts about 1 nA at tt, which the limiters
* carry and the comparator's own M4 holds below the read port.
* LVT with its well at VDDC: a pfet_01v8 with its well at VDDL saw only VDDC of gate drive
* against a body-raised threshold, and at ss_cold it left a released ramp_r below ground,
* so the row's comparator kept drawing the limiter current through the next rows.
XPU ramp_r sel vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends rowsel
