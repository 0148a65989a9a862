* dashcolumn limiter pair and bitline feedback device
* The bitline only passes through this cell on its way from the pixels to the sense stage.
.subckt limiter vdd vss vdc vsc bl bp bn fb

* pmos limiter
* 140 unit copies of the bp reference, a 3.5 uA cap, clear of the bright-end crossing
* current at ss_cold, where 100 units gave a 700 ns bright-end delay. Copies, because a
* single wide or short device sits in another model bin and misses the ratio by a
* factor of 4 to 8.
* More copies slow the wake-up, since bp charges their gates from its 50 nA.
XM7 vdc bp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=140

* feedback device and nmos limiter
* M8 is wide and short because its triode drop swings with the corner (1.5 mV at ss_cold
* against 0.3 mV at ff_hot at W=8) while the M7 and M9 drops follow the limiter ratio.
* Its gate is the sense stage's fb, which falls once the pixel has fired.
XM8 vsc fb tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 200 unit copies of the bn reference, a 5 uA cap. The nmos cap must stay above the
* pmos one, or an over-range pixel flips once M3 outgrows the capped M4 near the ramp end.
XM9 tail bn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=200

.ends limiter
