* dashcolumn ramp generator
.subckt ramp vdd vddl vss ramp rst nramp ix

* start level, six copies of M3 at a third of the 50 nA dark current each
* A third rather than a half puts the dark crossing n*vT*ln3 (about 40 mV) after the
* ramp start, so a dark pixel at 4 sigma of comparator spread still crosses after it.
XMX x x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.5 l=3 m=6 ad=1.3 as=1.3 pd=9.58 ps=9.58

* x bias sink, 80 nA
XMI x ix vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ramp sink, 20 nA, never switched
XMS ramp nramp vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset switch
XMR ramp rst x vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* integrating capacitor, top plate on the ramp
XCR ramp x sky130_fd_pr__cap_mim_m3_1 w=40 l=40
.ends ramp
