* Bench around the drawn slice: bias mirrors and column loads

* bias lines from IREF, as the column's bias block makes them: IREF into the nramp
* diode, a PMOS master line pg for bn, vrst and ix, and bp from a long copy of nramp
.subckt bench_bias vdd vss nramp bp bn vrst ix
xns nramp nramp vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 m=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xng pg nramp vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 m=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpg pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpn bn pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb bn bn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnp bp nramp vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 m=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb bp bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpr vrst pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnr vrst vrst vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpi ix pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xni ix ix vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 m=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* the rest of the column on the slice's shared lines: wire of the other twelve transistor
* rows and of the 112 leakage rows, from the column and leak netlists
.subckt column_load bl vdc vsc vrst vss
cbl bl vss 246f
cvdc vdc vss 337f
cvsc vsc vss 306f
cvrst vrst vss 422f
.ends
