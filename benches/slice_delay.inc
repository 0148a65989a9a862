* Bench around the drawn slice: bias mirrors, ramp start replica and column loads

* bias lines from IREF into bn, as the column's bias block makes them
.subckt bench_bias vdd vss bp bn vrst ix
xnb bn bn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnp bp bn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb bp bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpr vrst bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnr vrst vrst vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpi ix bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni ix ix vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 m=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* ramp start level: six copies of M3 carrying the 80 nA sink, as in the ramp block
.subckt start_replica x vdd vss ix w3=4.5 l3=3
xmx x x vdd vdd sky130_fd_pr__pfet_01v8_lvt w={w3} l={l3} m=6 ad={0.29*w3} as={0.29*w3} pd={2*w3+0.58} ps={2*w3+0.58}
xmi x ix vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* the rest of the column on the slice's shared lines: wire of the other twelve transistor
* rows and of the 112 leakage rows, from the column and leak netlists
.subckt column_load bl vdc vsc vrst vss
cbl bl vss 186f
cvdc vdc vss 186f
cvsc vsc vss 186f
cvrst vrst vss 186f
.ends
