* dashcolumn sense block bench: hit delay, bitline hold, trip current against port leakage, idle currents

* supplies
vvddc vddc 0 {vdd}
vvddl vddl 0 {vddl}

* bp and bn at 25 nA a unit, as the bias block makes them
ibp bp 0 50n
xbp bp bp vddc vddc sky130_fd_pr__pfet_01v8_lvt w=1 l=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
ibn vddc bn 50n
xbn bn bn 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* device under test, hit loaded by logic inputs and wire, fb by the limiter's M8 gate
xsense vddc vddl 0 bl pre_n hit bp bn fb sense
chit hit 0 10f
cfb fb 0 10f

* bitline wire of 128 drawn rows
cwire bl 0 0.26p

* read ports, measured through vport
vport bl ports 0
* selected row
xm5sel ports rwl sel_mid 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 ad=0.12 as=0.06 pd=1.42 ps=0.71
xm6sel sel_mid cmp 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.06 as=0.12 pd=0.71 ps=1.42
* the other 127 rows
xm5pix ports 0 pix_mid 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 ad=0.12 as=0.06 pd=1.42 ps=0.71 m=127
xm6pix pix_mid 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.06 as=0.12 pd=0.71 ps=1.42 m=127

* controls
* Precharge 0-2 us, hit at 3 us, precharge again 6-8 us, then hold for a whole row.
vpre pre_src 0 pwl(0 0 2u 0 2.002u {vddl} 6u {vddl} 6.002u 0 8u 0 8.002u {vddl})
rpre pre_src pre_n 2k
vrwl rwl_src 0 {vddl}
rrwl rwl_src rwl 2k
vcmp cmp_src 0 pwl(0 0 3u 0 3.1u {vdd} 5.6u {vdd} 5.7u 0)
rcmp cmp_src cmp 5k

* trip current probe
* A second copy whose bitline is pulled by a current source stands in for the read
* port. After a precharge the current rises by 10 nA a microsecond, slowly enough for
* s to follow, and its value where hit rises is the trip current. A DC sweep of the
* same source could start on the copy's latched state, where hit never rises.
iprobe probe_bl 0 pwl(0 0 3u 0 63u 600n)
xprobe vddc vddl 0 probe_bl probe_pre probe_hit bp bn probe_fb sense
vprobe_pre probe_pre 0 pwl(0 0 2u 0 2.002u {vddl})
cprobe_hit probe_hit 0 10f

.save v(bl) v(hit) v(cmp) v(fb) i(vvddc) i(vvddl) i(vport) v(probe_hit) v(vddl)

* hit delay
.meas tran t_hit trig v(cmp) val={vdd/2} rise=1 targ v(hit) val={vddl/2} rise=1
.meas tran t_hit_ns param='t_hit*1e9'
.meas tran t_fb trig v(cmp) val={vdd/2} rise=1 targ v(fb) val={vdd/2} fall=1
.meas tran t_fb_ns param='t_fb*1e9'
.meas tran hit_high avg v(hit) from=4u to=5.5u
.meas tran hit_high_mv param='1000*hit_high'

* bitline level with the port off, and its rise after a hit by the end of the precharge
.meas tran bl_idle find v(bl) at=2.9u
.meas tran bl_idle_mv param='1000*bl_idle'
.meas tran bl_recharged find v(bl) at=7.99u
.meas tran recharge_short_mv param='1000*(bl_idle-bl_recharged)'

* bitline hold over a whole row with every cmp low
.meas tran hit_max max v(hit) from=8.1u to=74u
.meas tran hold_ok param='hit_max < vddl/2 ? 1 : 0'
.meas tran bl_min min v(bl) from=8.1u to=74u
.meas tran droop_mv param='1000*(bl_idle-bl_min)'

* leakage of the 127 unselected ports at the idle bitline
.meas tran leak avg i(vport) from=20u to=74u
.meas tran leak_na param='leak*1e9'

* trip current
.meas tran t_trip when v(probe_hit)={vddl/2} rise=1
.meas tran trip_na param='600*(t_trip-3u)/60u'

* idle supply currents, bitline idle and after a hit
.meas tran vddc_idle avg i(vvddc) from=20u to=74u
.meas tran vddl_idle avg i(vvddl) from=20u to=74u
.meas tran vddc_hit avg i(vvddc) from=4u to=5.5u
.meas tran vddl_hit avg i(vvddl) from=4u to=5.5u
.meas tran i_vddc_idle_na param='-vddc_idle*1e9'
.meas tran i_vddl_idle_na param='-vddl_idle*1e9'
.meas tran i_vddc_hit_na param='-vddc_hit*1e9'
.meas tran i_vddl_hit_na param='-vddl_hit*1e9'

* The transient runs from the control block, and quit ends the run after it, because
* batch mode otherwise evaluates the .meas lines a second time and fails every param
* measure then.
.control
tran 1n 74u
quit
.endc

.end
