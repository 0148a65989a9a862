* Bitline sense stage: cascode current comparator, precharge and level shifter to VDDL

.subckt sense vdd vddl vss bl pre_n hit bp bn fb

* bitline cascode
* The gate sits at VDDC, so the bitline settles one VGS below it and moves only by
* n*vT*ln(I) as the read-port current grows. The charge that decides the edge goes
* onto the small node s instead of the bitline.
XMCAS s vdd bl vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* standing current through the cascode, two W=2 fingers on the bn reference (about
* 100 nA), so that the bitline steps only by n*vT*ln(3) to the trip instead of from the
* leakage level, and follows the read port quickly
XMBIAS bl bn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* comparison current and precharge
* 12 units of the bp reference (300 nA): the read port trips s once it carries about
* 200 nA, which cmp reaches well below VDDC even at ss_cold, against under 1 nA of
* leakage from the 127 unselected ports at sf_hot
XMLOAD s bp load vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 m=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cuts the load once the pixel has fired, so no current flows for the rest of the slot
XMGATE load sense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPRE s pre_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* inverters at VDDC
* lvt PMOS at L = 1 um, because at 0.35 um it leaks about 140 nA at ff_hot
XMSP sense s vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMSN sense s vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* fb turns the limiter's feedback device off once the pixel has fired
XMCP fb sense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMCN fb sense vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* level shifter to VDDL
* wide pull-downs with only VDDC on the gate must beat the cross-coupled pair at fs_cold
XMLN1 shift_n sense vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLN2 shift fb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* long and narrow, so they lose to the pull-downs with VDDL on their gates
XMLP1 shift_n shift vddl vddl sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMLP2 shift shift_n vddl vddl sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output buffer
* drives about 10 fF of logic input and wire in a few ns
* PMOS at L = 0.35 um, because at 0.15 um it leaks about 17 nA at ff_hot
XMOP hit shift_n vddl vddl sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMON hit shift_n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
