* dashcolumn bias: supply header, IREF mirror and reference lines
.subckt bias vdda vddc vddl vss iref sleep bp bn nramp ix vrst

* sleep buffer at VDDL
XI1N sleep_n sleep vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI1P sleep_n sleep vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* The long pull-down turns the header on over about 100 ns, to limit the inrush from VDDA
* into the photodiodes. A nanosecond edge also stalls ngspice on the kit photodiode model.
XI2N header_gate sleep_n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI2P header_gate sleep_n vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* header
* The gate only reaches 0.75 V below the source at ss_cold, which is subthreshold for
* pfet_01v8, so we use 120 um to keep the drop near 20 mV at 3 uA (under 20 pA off at ff_hot).
XHDR vddc header_gate vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=12 ad=2.9 as=2.9 pd=20.58 ps=20.58

* IREF input switch
XSW iref sleep_n nramp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* nramp, IREF in ten units at 5 nA each
* IREF enters here so that the ramp sink mirrors it through one long-channel pair. Off bn
* an L=1 mirror with its drain one PMOS VSG below VDDC moved the sink by -20 to +20 %.
XNS nramp nramp vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 m=10 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pg, the PMOS master line at 50 nA, 25 nA a unit
* L=4 because the copies' drains sit 0.25 to 0.55 V below VDDC against 0.25 to 0.55 V of
* VSG on the diode, and at L=2 that alone moved bn by 5 %.
XNG pg nramp vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 m=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPG pg pg vddc vddc sky130_fd_pr__pfet_01v8_lvt w=2 l=4 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bn reference, two limiter units at 25 nA each
XPN bn pg vddc vddc sky130_fd_pr__pfet_01v8_lvt w=2 l=4 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB bn bn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bp reference, two limiter units at 25 nA each
* The sink is a long copy of nramp, since bp swings from 0.22 V (sf_cold) to 0.75 V (fs_hot).
XNP bp nramp vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 m=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB bp bp vddc vddc sky130_fd_pr__pfet_01v8_lvt w=1 l=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vrst: two M4 copies at the 62.5 nA dark current each
* Five pg units rather than four: the dark end then crosses at a quarter more current,
* which cuts its lag on the drawn slice at ss_cold from 513 to 488 ns. The x sink
* grows with it, so the dark code stays where it was.
XPR vrst pg vddc vddc sky130_fd_pr__pfet_01v8_lvt w=2 l=4 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNR vrst vrst vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

* x bias sink reference, 75 nA in fifteen units at 5 nA each
* Three times the current the x sink needs, because the sink's 64 um2 of gate would
* otherwise hold ix's settling time constant near 1 us at wake-up.
XPI ix pg vddc vddc sky130_fd_pr__pfet_01v8_lvt w=2 l=4 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNI ix ix vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 m=15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wake timer
* Two L=20 PMOS in series charge 0.58 pF of MIM, so the kick ends 1.7 to 2.0 us after
* release. Their on-current holds within 15 % over the corners, unlike a subthreshold one.
XT1 timer_mid sleep vddl vddl sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT2 timer sleep timer_mid vddl sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT3 timer sleep vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCT timer vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17
XK1N kick timer vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XK1P kick timer vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XK2N kick_n kick vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XK2P kick_n kick vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* start-up kick
* While kick is high the NMOS lines are pulled to VDDC and the PMOS lines to ground, so
* each one then falls or rises to its level through its own diode, and none slews from
* zero on its reference current. The lvt switches see a VSG of -1 V when off.
XKR nramp kick_n vddc vddc sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKN bn kick_n vddc vddc sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKI ix kick_n vddc vddc sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKG pg kick vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKP bp kick vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends bias
