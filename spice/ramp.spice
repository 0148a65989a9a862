* dashcolumn ramp generator
.subckt ramp vdd vddl vss ramp rst nramp ix

* start level, 12 copies of M3 at about half the 62.5 nA dark current each
* Half puts the dark crossing n*vT*ln2 plus the read port's own margin (about 40 mV)
* after the ramp start, so every mismatch sample still crosses after it. At a third the
* dark code took 50 to 60 codes, and the full-scale pixel ran out of ramp at fs.
* The 400 nA lets x work off the select kick within the hold: with 80 nA a third of
* each kick was left over and added up from row to row.
XMX1 x x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMX2 x x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMX3 x x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMX4 x x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMX5 x x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMX6 x x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMX7 x x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMX8 x x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMX9 x x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMX10 x x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMX11 x x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMX12 x x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* x bias sink, about 400 nA, a quarter more with the dark current
* W=2 L=2 units carry four times the 5 nA of the ix reference's W=1 L=4 units for the
* same gate load on ix, which sets ix's settling at wake-up; the ratio moves by some
* per cent over the corners, and x follows it by n*vT*ln of that.
XMI1 x ix vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI2 x ix vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI3 x ix vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI4 x ix vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI5 x ix vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI6 x ix vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI7 x ix vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI8 x ix vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI9 x ix vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI10 x ix vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI11 x ix vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI12 x ix vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI13 x ix vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI14 x ix vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI15 x ix vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI16 x ix vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI17 x ix vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI18 x ix vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI19 x ix vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI20 x ix vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset switch, ramp held at x
* The ramp ends up to 0.1 V below ground at ss_cold, where this device then conducts
* from x with its gate above its source. L=2 keeps that under a picoamp.
XMR ramp rst_late x vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* coupling capacitor, top plate on the ramp
* The ramp floats once released and follows the bottom plate down with
* CC/(CC + Cramp), about 0.9 with the 0.35 pF of the 128-row ramp line. The top
* plate can so go below ground, which the slow PMOS at 0 C needs for the bright end.
XCC ramp bottom sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* integrating capacitor on the bottom plate
XCI bottom vss sky130_fd_pr__cap_mim_m3_1 w=37 l=37

* bottom plate hold at VDDL, with the sink current through it
* VDDL rather than VDDC, because the header is in weak inversion at ss_cold, and VDDC,
* with x on it, sagged while the bottom plate recharged. The level needs no accuracy,
* since the ramp is set to x while the bottom plate is held.
XIN rst_n rst vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIP rst_n rst vddl vddl sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* brings the bottom plate back within about 200 ns at ss_cold. L=1 keeps its leakage
* at ff_hot far below the sink current.
XMH bottom rst_n vddl vddl sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* late reset gate
* The bottom plate must be back at VDDL before the ramp meets x, or x is pulled down
* by the last ramp's end level and its replica overshoots. The long pull-up starts to
* close the reset switch about 100 ns after the hold starts, and the release is immediate.
XDN rst_late rst_n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDP rst_late rst_n vddl vddl sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDC vss rst_late vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* bottom plate sink, 15 nA, never switched
XMS bottom nramp vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 m=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ramp
