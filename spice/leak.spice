* dashcolumn load of the 112 unselected rows
.subckt leak vdd vddl vss bl vdc vsc vrst ramp

* read ports, row lines low
XM5 bl vss read vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 m=112 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM6 read cmp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 m=112 ad=0.12 as=0.12 pd=1.42 ps=1.42

* comparators, idle ramp_r at VDDC
XM3 cmp vdd vdc vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 m=112 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM4 cmp pd vsc vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 m=112 ad=0.145 as=0.145 pd=1.58 ps=1.58

* photodiodes and reset devices, rst low
XPD pd vdd sky130_fd_pr__diode_pd2nw_05v5 area=42.25 perim=26 rs_int=0 m=112
XM1 pd vss vrst vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 m=112 ad=0.12 as=0.12 pd=1.42 ps=1.42

* rowsel transmission gates, off, with ramp_r at VDDC and the PMOS well at VDDC
XTN vdd vss ramp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 m=112 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTP vdd vddl ramp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 m=112 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire of 112 rows at the drawn pixel's figures: 2.03 fF a row on bl, 2.85 on vdc,
* 2.57 on vsc and 3.61 on vrst; the ramp line at an estimated 1.5 fF a row
CBL bl vss 228f
CRAMP ramp vss 168f
CVDC vdc vss 319f
CVSC vsc vss 288f
CVRST vrst vss 404f
.ends leak
