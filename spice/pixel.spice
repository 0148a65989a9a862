* dashcolumn pixel: reset, photodiode, 2T comparator and read port
.subckt pixel bl ramp rst rwl vrst vdc vsc pd vdd vss

* reset to the dark level
* L=0.5 keeps the off-state leakage from vrst low over a frame
XM1 vrst rst pd vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* photodiode
* 6.5 x 6.5 um p+ in the n-well brings pd to its 30 fF floor with the M4 gate and M1 source.
* rs_int=0 as in the kit's own esd wrapper: the default 600e-12 ohm makes a 1e11 S branch
* whose rounding error leaks microamps out of the pd node in ngspice.
XD1 pd vdd sky130_fd_pr__diode_pd2nw_05v5 area=42.25 perim=26 rs_int=0

* comparator
* M3 six times M4 in W/L, so both leave weak inversion together and the ramp stays
* linear in pd up to the bright end. W*L=1.5 um^2 is the floor for the sigma. cmp lags
* the ramp by its capacitance over its output conductance, and the small M3 cuts the
* first (its junction and overlap were a third of cmp at W=4.5 L=3) and raises the second.
XM3 cmp ramp vdc vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* M4 W*L=1 um^2 for the sigma. W=0.5 halves the gate-drain kick onto pd, which otherwise
* cancels a third of the ramp's drive near the crossing, and L=2 cuts its DIBL.
XM4 cmp pd vsc vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

* read port
* minimum width keeps the cmp load small, L=0.3 cuts the leakage of unselected rows
* M6 at L=0.5, the lowest threshold of the lengths tried (0.18 to 1 um): the port
* reaches the sense stage's trip current 23 mV lower on cmp at ss_cold than at L=0.3.
XM5 bl rwl rd vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 ad=0.122 as=0.088 pd=1.42 ps=0.84
XM6 rd cmp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.088 as=0.122 pd=0.84 ps=1.42

.ends pixel
