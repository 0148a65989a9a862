* dashcolumn ramp block bench: bias, ramp, 16 row selects and the 112-row load

* supplies
vvdda vdda 0 {vdd}
vvddl vddl 0 {vddl}

* IREF: a PMOS mirror fed by an ideal 50 nA. The reference diode runs from its own
* bench supply, so VDDA carries only the delivered current and nothing in sleep.
vrefsupply refsupply 0 {vdd}
iref_ideal refgate 0 50n
xrefdiode refgate refgate refsupply refsupply sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrefsource iref refgate vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* logic inputs at VDDL through 1 kOhm with 2 ns edges
vsleep sleep_src 0 pwl(0 {vddl} 20u {vddl} 20.002u 0)
rsleep sleep_src sleep 1k
vrst ramp_rst_src 0 pwl(0 {vddl} 62u {vddl} 62.002u 0 126u 0 126.002u {vddl} 128u {vddl} 128.002u 0)
rrst ramp_rst_src ramp_rst 1k
vsel0 sel0_src 0 pwl(0 0 60u 0 60.002u {vddl} 126u {vddl} 126.002u 0)
rsel0 sel0_src sel0 1k
vsel1 sel1_src 0 pwl(0 0 126u 0 126.002u {vddl})
rsel1 sel1_src sel1 1k
rsel_idle sel_idle 0 1k

* blocks under test
xbias vdda vddc vddl 0 iref sleep bp bn nramp ix vrst bias
xramp vddc vddl 0 ramp ramp_rst nramp ix ramp
xleak vddc vddl 0 bl vdc vsc vrst ramp leak

* next stage of bp and bn
xlimiter vddc 0 vdc vsc bl bp bn vddc limiter
vbl bl_src 0 {vdd}
rbl bl_src bl 1k

* row selects; rows 0 and 1, which are selected, load their ramp_r with the pixel's M3
* and 10 um of wire (1.5 fF)
xrowsel0 vddc vddl 0 ramp ramp_r0 sel0 rowsel
xrowsel1 vddc vddl 0 ramp ramp_r1 sel1 rowsel
xrowsel2 vddc vddl 0 ramp ramp_r2 sel_idle rowsel
xrowsel3 vddc vddl 0 ramp ramp_r3 sel_idle rowsel
xrowsel4 vddc vddl 0 ramp ramp_r4 sel_idle rowsel
xrowsel5 vddc vddl 0 ramp ramp_r5 sel_idle rowsel
xrowsel6 vddc vddl 0 ramp ramp_r6 sel_idle rowsel
xrowsel7 vddc vddl 0 ramp ramp_r7 sel_idle rowsel
xrowsel8 vddc vddl 0 ramp ramp_r8 sel_idle rowsel
xrowsel9 vddc vddl 0 ramp ramp_r9 sel_idle rowsel
xrowsel10 vddc vddl 0 ramp ramp_r10 sel_idle rowsel
xrowsel11 vddc vddl 0 ramp ramp_r11 sel_idle rowsel
xrowsel12 vddc vddl 0 ramp ramp_r12 sel_idle rowsel
xrowsel13 vddc vddl 0 ramp ramp_r13 sel_idle rowsel
xrowsel14 vddc vddl 0 ramp ramp_r14 sel_idle rowsel
xrowsel15 vddc vddl 0 ramp ramp_r15 sel_idle rowsel
* M3 as in spice/pixel.spice (W=2.25 L=1.5 and its junctions), so that the select kick on x
* and the ramp comes from the pixel's whole gate; its drain sits on vdc, as the bench has
* no comparator node
xm3_0 vdc ramp_r0 vdc vddc sky130_fd_pr__pfet_01v8_lvt w=2.25 l=1.5 ad=0.65 as=0.65 pd=5.08 ps=5.08
xm3_1 vdc ramp_r1 vdc vddc sky130_fd_pr__pfet_01v8_lvt w=2.25 l=1.5 ad=0.65 as=0.65 pd=5.08 ps=5.08
cwire_r0 ramp_r0 0 1.5f
cwire_r1 ramp_r1 0 1.5f

* 16 pixel reset devices on vrst, rst low, 30 fF photodiodes
xm1 pd16 0 vrst 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 m=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
cpd16 pd16 0 480f

* wire over the 16 transistor rows, and the pixels, limiter and sense on VDDC
cwire_ramp ramp 0 24f
cwire_vrst vrst 0 24f
cwire_vdc vdc 0 24f
cwire_vsc vsc 0 24f
cload_vddc vddc 0 1p

* saturated-pixel peak current on VDDC
iload vddc 0 pwl(0 0 193u 0 193.01u 3u 196u 3u)

* long-sleep state
.ic v(vddc)=0 v(vrst)=0 v(xramp.x)=0 v(ramp)=0 v(bp)=0 v(bn)=0 v(nramp)=0 v(ix)=0

.options reltol=1e-4
.save v(xleak.pd) v(vddc) v(vrst) v(xramp.x) v(ramp) v(bp) v(bn) v(nramp) v(ix) i(vvdda)

.control
tran 10n 196u 0 20n

* sleep current
meas tran idd_sleep avg i(vvdda) from=10u to=20u
let sleep_idd_na = -1e9 * idd_sleep
echo "sleep_idd_na = $&sleep_idd_na"

* settled values before the first select
meas tran vddc_final find v(vddc) at=59.9u
meas tran vrst_final find v(vrst) at=59.9u
meas tran x_final find v(xramp.x) at=59.9u
meas tran bp_final find v(bp) at=59.9u
meas tran bn_final find v(bn) at=59.9u
meas tran nramp_final find v(nramp) at=59.9u
meas tran ix_final find v(ix) at=59.9u
echo "x = $&x_final"
echo "vrst = $&vrst_final"
echo "vddc = $&vddc_final"
echo "bp = $&bp_final"
echo "bn = $&bn_final"
echo "nramp = $&nramp_final"
echo "ix = $&ix_final"
let headroom_mv = 1e3 * (vddc_final - x_final)
echo "x_headroom_mv = $&headroom_mv"

* wake-up, last exit from a 0.29 mV band after sleep falls at 20 us
let err_vddc = abs(v(vddc) - vddc_final)
let err_vrst = abs(v(vrst) - vrst_final)
let err_x = abs(v(xramp.x) - x_final)
let err_bp = abs(v(bp) - bp_final)
let err_bn = abs(v(bn) - bn_final)
let err_nramp = abs(v(nramp) - nramp_final)
let err_ix = abs(v(ix) - ix_final)
meas tran t_vddc when err_vddc=0.29m fall=last from=20u to=59.9u
meas tran t_vddc_1pc when err_vddc=8m fall=last from=20u to=59.9u
meas tran t_vrst when err_vrst=0.29m fall=last from=20u to=59.9u
meas tran t_x when err_x=0.29m fall=last from=20u to=59.9u
meas tran t_bp when err_bp=0.29m fall=last from=20u to=59.9u
meas tran t_bn when err_bn=0.29m fall=last from=20u to=59.9u
meas tran t_nramp when err_nramp=0.29m fall=last from=20u to=59.9u
meas tran t_ix when err_ix=0.29m fall=last from=20u to=59.9u
let wake_vddc_us = 1e6 * (t_vddc - 20u)
let wake_vddc_1pc_us = 1e6 * (t_vddc_1pc - 20u)
let wake_vrst_us = 1e6 * (t_vrst - 20u)
let wake_x_us = 1e6 * (t_x - 20u)
let wake_bp_us = 1e6 * (t_bp - 20u)
let wake_bn_us = 1e6 * (t_bn - 20u)
let wake_nramp_us = 1e6 * (t_nramp - 20u)
let wake_ix_us = 1e6 * (t_ix - 20u)
echo "wake_vddc_us = $&wake_vddc_us"
echo "wake_vddc_1pc_us = $&wake_vddc_1pc_us"
echo "wake_vrst_us = $&wake_vrst_us"
echo "wake_x_us = $&wake_x_us"
echo "wake_bp_us = $&wake_bp_us"
echo "wake_bn_us = $&wake_bn_us"
echo "wake_nramp_us = $&wake_nramp_us"
echo "wake_ix_us = $&wake_ix_us"

* row select: x error 2 us later, first from an idle ramp, then after a full ramp
meas tran x_sel0 find v(xramp.x) at=62u
meas tran x_sel1 find v(xramp.x) at=128u
let select_error_first_mv = 1e3 * (x_sel0 - x_final)
let select_error_mv = 1e3 * (x_sel1 - x_final)
echo "x_select_error_first_mv = $&select_error_first_mv"
echo "x_select_error_mv = $&select_error_mv"

* x during the ramps against its settled hold level
meas tran x_run0 find v(xramp.x) at=65u
meas tran x_run1 find v(xramp.x) at=131u
meas tran x_end1 find v(xramp.x) at=191.9u
let step_first_mv = 1e3 * (x_run0 - x_final)
let step_mv = 1e3 * (x_run1 - x_final)
let drift_mv = 1e3 * (x_end1 - x_run1)
echo "x_release_step_first_mv = $&step_first_mv"
echo "x_release_step_mv = $&step_mv"
echo "x_drift_in_ramp_mv = $&drift_mv"

* slope between codes 20 and 196, and the level after 256 counts
meas tran ramp_c20 find v(ramp) at=133u
meas tran ramp_c196 find v(ramp) at=177u
meas tran ramp_c256 find v(ramp) at=192u
let slope_mv_per_count = 1e3 * (ramp_c20 - ramp_c196) / 176
echo "slope_mv_per_count = $&slope_mv_per_count"
echo "ramp_end_v = $&ramp_c256"
meas tran ramp_a find v(ramp) at=128.5u
meas tran ramp_b find v(ramp) at=136u
meas tran ramp_c find v(ramp) at=184u
meas tran ramp_d find v(ramp) at=191.5u
let slope_start = 1e3 * (ramp_a - ramp_b) / 30
let slope_end = 1e3 * (ramp_c - ramp_d) / 30
echo "slope_first_30_mv_per_count = $&slope_start"
echo "slope_last_30_mv_per_count = $&slope_end"

* supply currents: one whole row, and VDDC under the peak load
meas tran idd_row avg i(vvdda) from=126u to=192u
let idd_vdda_na = -1e9 * idd_row
echo "idd_vdda_na = $&idd_vdda_na"
meas tran vddc_loaded find v(vddc) at=195.9u
meas tran vddc_unloaded find v(vddc) at=192.9u
let vddc_drop_mv = 1e3 * (vddc_unloaded - vddc_loaded)
echo "vddc_drop_3ua_mv = $&vddc_drop_mv"
.endc
.end
