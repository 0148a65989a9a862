* Bitline sense stage: precharge, keeper, sense inverter and level shifter to VDDL

.subckt sense vdd vddl vss bl pre_n hit

* precharge and keeper
* recharges a fully discharged bitline well within the 2 us set-up at ss_cold
XMPRE bl pre_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* lvt at L = 1 um holds 0.3 to 2.1 uA over the corners. A strong keeper sets a high
* read-port current at the trip, so the bitline then falls fast once the port wins.
XMKEEP bl sense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* sense inverter and complement at VDDC
* lvt PMOS at L = 1 um, because at 0.35 um it leaks about 140 nA at ff_hot
* PMOS twice as wide as the long NMOS puts the trip point near mid-supply
XMSP sense bl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMSN sense bl vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* small, it drives one level-shifter gate
XMCP sense_n sense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMCN sense_n sense vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* level shifter to VDDL
* wide pull-downs with only VDDC on the gate must beat the cross-coupled pair at fs_cold
XMLN1 shift_n sense vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLN2 shift sense_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* long and narrow, so they lose to the pull-downs with VDDL on their gates
XMLP1 shift_n shift vddl vddl sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMLP2 shift shift_n vddl vddl sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output buffer
* drives about 10 fF of logic input and wire in a few ns
* PMOS at L = 0.35 um, because at 0.15 um it leaks about 17 nA at ff_hot
XMOP hit shift_n vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMON hit shift_n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
