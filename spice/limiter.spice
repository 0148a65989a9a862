* dashcolumn limiter pair and bitline feedback device
.subckt limiter vdd vss vdc vsc bl bp bn

* pmos limiter
* 100 unit copies of the bp reference, a 2.5 uA cap
XM7 vdc bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=100

* feedback device and nmos limiter
* M8 is wide and short because its triode drop swings with the corner (1.5 mV at ss_cold
* against 0.3 mV at ff_hot at W=8) while the M7 and M9 drops follow the limiter ratio.
XM8 vsc bl tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 70 unit copies of the bn reference, 1.75 uA. The pmos limiter drops more than the nmos one
* at equal ratio, so M9 runs nearer its cap to match the M7 drop.
XM9 tail bn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=70

* column wire estimates, 1.3 mm each
Cvdc vdc vss 0.2p
Cvsc vsc vss 0.2p
.ends limiter
