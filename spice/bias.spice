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
XSW iref sleep_n bn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bn reference, two limiter units at 25 nA each
XNB bn bn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bp reference
* Two units at 25 nA each, so that bp charges the 100 limiter gates twice as fast at wake.
XNP bp bn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB bp bp vddc vddc sky130_fd_pr__pfet_01v8_lvt w=1 l=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vrst: two M4 copies at the 50 nA dark current each
XPR vrst bp vddc vddc sky130_fd_pr__pfet_01v8_lvt w=1 l=1 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNR vrst vrst vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 m=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

* x bias sink reference, 25 nA in five long units
XPI ix bp vddc vddc sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNI ix ix vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 m=5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ramp sink reference
* Its own long-channel PMOS pair, whose drains sit near their diode's level at every
* corner. Through bp the short-channel mirrors moved the ramp slope by 35 % over the
* corners, because bp swings from 0.28 V to 0.69 V.
XNP2 ramp_ref bn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB2 ramp_ref ramp_ref vddc vddc sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPS2 nramp ramp_ref vddc vddc sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS nramp nramp vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 m=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias
