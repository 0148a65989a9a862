* dashcolumn read port against the keeper: bitline held 100 mV below VDDC

vvddc vddc 0 {vdd}
vvddl vddl 0 {vddl}
vpre pre_n 0 {vddl}

* pixel read port as drawn (M5 under rwl and M6 under cmp, both L=0.3), cmp at VDDC
vport bl_src 0 {vdd-0.1}
vportm bl_src port 0
xm5 port vddl rd 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 ad=0.12 as=0.06 pd=1.42 ps=0.71
xm6 rd vddc 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 ad=0.06 as=0.12 pd=0.71 ps=1.42

* the sense block bench's own copy of the port
vbenchm bl_src bench 0
xb5 bench vddl bench_rd 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 ad=0.12 as=0.06 pd=1.42 ps=0.71
xb6 bench_rd vddc 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 ad=0.06 as=0.12 pd=0.71 ps=1.42

* keeper of the sense stage at the same bitline level
vkeepm bl_src keep 0
xsense vddc vddl 0 keep pre_n hit sense
chit hit 0 10f

.control
op
let port_ua = 1e6 * i(vportm)
let bench_port_ua = 1e6 * i(vbenchm)
let keeper_ua = -1e6 * i(vkeepm)
let port_over_keeper = port_ua / keeper_ua
echo "port_ua = $&port_ua"
echo "bench_port_ua = $&bench_port_ua"
echo "keeper_ua = $&keeper_ua"
echo "port_over_keeper = $&port_over_keeper"
.endc
.end
