* dashcolumn sense block bench: bitline hit delay, bitline hold, keeper margin and idle currents

* supplies
vvddc vddc 0 {vdd}
vvddl vddl 0 {vddl}

* device under test, hit loaded by logic inputs and wire
xsense vddc vddl 0 bl pre_n hit sense
chit hit 0 10f

* bitline wire, 1.3 mm
cwire bl 0 0.2p

* read ports, measured through vport
vport bl ports 0
* selected row
xm5sel ports rwl sel_mid 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 ad=0.12 as=0.06 pd=1.42 ps=0.71
xm6sel sel_mid cmp 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 ad=0.06 as=0.12 pd=0.71 ps=1.42
* the other 15 pixel rows
xm5pix ports 0 pix_mid 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 ad=0.12 as=0.06 pd=1.42 ps=0.71 m=15
xm6pix pix_mid 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 ad=0.06 as=0.12 pd=0.71 ps=1.42 m=15
* the 112 rows of the leak block
xm5leak ports 0 leak_mid 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 ad=0.12 as=0.06 pd=1.42 ps=0.71 m=112
xm6leak leak_mid 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 ad=0.06 as=0.12 pd=0.71 ps=1.42 m=112

* controls
* Precharge 0-2 us, hit at 3 us, precharge again 6-8 us, then hold for a whole row.
vpre pre_src 0 pwl(0 0 2u 0 2.002u {vddl} 6u {vddl} 6.002u 0 8u 0 8.002u {vddl})
rpre pre_src pre_n 2k
vrwl rwl_src 0 {vddl}
rrwl rwl_src rwl 2k
vcmp cmp_src 0 pwl(0 0 3u 0 3.1u {vdd} 5.6u {vdd} 5.7u 0)
rcmp cmp_src cmp 5k

* keeper probe
* A second copy with its bitline held 100 mV below VDDC gives the keeper's pull-up current.
vprobe_dd probe_dd 0 {vdd}
vprobe_ddl probe_ddl 0 {vddl}
vprobe_bl probe_src 0 {vdd-0.1}
rprobe_bl probe_src probe_bl 1k
rprobe_pre probe_ddl probe_pre 1k
xprobe probe_dd probe_ddl 0 probe_bl probe_pre probe_hit sense
cprobe_hit probe_hit 0 10f

.tran 1n 74u
.save v(bl) v(hit) v(cmp) i(vvddc) i(vvddl) i(vport) i(vprobe_bl)

* hit delay
.meas tran t_hit trig v(cmp) val={vdd/2} rise=1 targ v(hit) val={vddl/2} rise=1
.meas tran t_bitline trig v(cmp) val={vdd/2} rise=1 targ v(bl) val={vdd/2} fall=1
.meas tran t_hit_ns param='t_hit*1e9'
.meas tran t_bitline_ns param='t_bitline*1e9'
.meas tran bl_trip find v(bl) when v(hit)={vddl/2} rise=1
.meas tran bl_trip_mv param='1000*bl_trip'
.meas tran hit_high avg v(hit) from=4u to=5.5u
.meas tran hit_high_mv param='1000*hit_high'

* recharge after a hit
.meas tran bl_recharged find v(bl) at=7.99u
.meas tran recharge_short_mv param='1000*(vdd-bl_recharged)'

* bitline hold over a whole row with every cmp low
.meas tran hit_max max v(hit) from=8.1u to=74u
.meas tran bl_min min v(bl) from=8.1u to=74u
.meas tran hold_ok param='hit_max < vddl/2 ? 1 : 0'
.meas tran droop_mv param='1000*(vdd-bl_min)'

* keeper against the read-port leakage at VDDC
.meas tran keeper avg i(vprobe_bl) from=20u to=74u
.meas tran leak avg i(vport) from=20u to=74u
.meas tran keeper_na param='keeper*1e9'
.meas tran leak_na param='leak*1e9'
.meas tran keeper_margin param='keeper/leak'

* idle supply currents, bitline high and after a hit
.meas tran vddc_idle avg i(vvddc) from=20u to=74u
.meas tran vddl_idle avg i(vvddl) from=20u to=74u
.meas tran vddc_hit avg i(vvddc) from=4u to=5.5u
.meas tran vddl_hit avg i(vvddl) from=4u to=5.5u
.meas tran i_vddc_idle_na param='-vddc_idle*1e9'
.meas tran i_vddl_idle_na param='-vddl_idle*1e9'
.meas tran i_vddc_hit_na param='-vddc_hit*1e9'
.meas tran i_vddl_hit_na param='-vddl_hit*1e9'

.end
