dashcolumn comparator bench: pixel with limiter, DC trips and ramp transient

* supplies
Vddc vddc 0 {vdd}
Vddl vddl 0 {vddl}

* limiter references at 25 nA a unit, dark level at 50 nA
* bench current sources stand in for the bias block here
Ibp bp 0 25n
XMbp bp bp vddc vddc sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Ibn vddc bn 25n
XMbn bn bn 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Ivrst vddc vrst 50n
XMvrst vrst vrst 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
Cvrst vrst 0 0.2p

* row select, shared by every copy
Vrwl rwl_drive 0 {vddl}
Rrwl rwl_drive rwl 1k

* copy A: photodiode held through 1 Mohm, for the DC sweeps and the pd capacitance
Epd pd_ref 0 vrst 0 1
Vstep pd_set pd_ref 0
Rpd pd_set pd_a 1meg
Ipd 0 pd_a dc 0 ac 1
Vramp_a ramp_a_drive 0 {vdd}
Rramp_a ramp_a_drive ramp_a 2k
Cramp_a ramp_a 0 0.2p
Rrst_a rst_a 0 1k
* bitline held by 1 kohm, and the feedback gate at VDDC, so that M8 stays on through the sweep
Rpre_a vddc bl_a 1k
Cbl_a bl_a 0 0.2p
Vstack_a vddc lim_a 0
Xlim_a lim_a 0 vdc_a vsc_a bl_a bp bn vddc limiter
Xpix_a bl_a ramp_a rst_a rwl vrst vdc_a vsc_a pd_a vddc 0 pixel

* copy B: dark pixel, floating after a real reset
.param ramp_start_b=0.5 ramp_start_c=0.3 tramp=3u tfall=60u slope=4.6k
Vramp_b ramp_b_drive 0 pwl(0 {ramp_start_b} {tramp} {ramp_start_b} {tramp+tfall} {ramp_start_b-slope*tfall})
Rramp_b ramp_b_drive ramp_b 2k
Cramp_b ramp_b 0 0.2p
Vrst_b rst_b_drive 0 pulse(0 {vddl} 0.5u 2n 2n 2u 1)
Rrst_b rst_b_drive rst_b 1k
Vpre pre_drive 0 pulse(0 {vddl} 2.8u 2n 2n 1 2)
Rpre_b pre_drive pre_b 1k
* The precharge must overpower a selected read port whose cmp is high, or else the
* pixel latches with M8 off and cmp never returns low.
XMpre_b bl_b pre_b vddc vddc sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cbl_b bl_b 0 0.2p
Xlim_b vddc 0 vdc_b vsc_b bl_b bp bn vddc limiter
Xpix_b bl_b ramp_b rst_b rwl vrst vdc_b vsc_b pd_b vddc 0 pixel

* copy C: bright pixel, reset to vrst + 0.2 V and floating
* Its ramp holds at the dark start through set-up and then drops to 60 mV above the bright
* trip, to keep the run short.
Ebright vrst_c 0 vrst 0 1
Vbright bright_set vrst_c 0.2
Rbright bright_set vrst_bright 1k
Cbright vrst_bright 0 0.2p
Vramp_c ramp_c_drive 0 pwl(0 {ramp_start_b} {tramp} {ramp_start_b} {tramp+0.2u} {ramp_start_c} {tramp+tfall} {ramp_start_c-slope*(tfall-0.2u)})
Rramp_c ramp_c_drive ramp_c 2k
Cramp_c ramp_c 0 0.2p
Rrst_c rst_b_drive rst_c 1k
Rpre_c pre_drive pre_c 1k
XMpre_c bl_c pre_c vddc vddc sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cbl_c bl_c 0 0.2p
Xlim_c vddc 0 vdc_c vsc_c bl_c bp bn vddc limiter
Xpix_c bl_c ramp_c rst_c rwl vrst_bright vdc_c vsc_c pd_c vddc 0 pixel

.control
save v(vddc) v(vrst) v(pd_a) v(ramp_a) v(xpix_a.cmp) i(vstack_a) v(vdc_a) v(vsc_a)
save v(ramp_b) v(pd_b) v(xpix_b.cmp) v(bl_b) v(ramp_c) v(pd_c) v(xpix_c.cmp) v(bl_c)
op
let vsupply = v(vddc)
let vhalf = vsupply/2
let vrst_op = v(vrst)
set vsupply = "$&vsupply"
set vhalf = "$&vhalf"
set vrst_op = "$&vrst_op"
echo "vrst = $&vrst_op"

* pd capacitance at the dark level
ac lin 1 1meg 1meg
let pd_cap_ff = 1e15*imag(1/v(pd_a))/(2*pi*1e6)
echo "pd_cap_ff = $&pd_cap_ff"

* DC trips
foreach level dark mid bright
  strcmp is_dark $level dark
  strcmp is_mid $level mid
  strcmp is_bright $level bright
  alter vstep dc = 0
  if $is_mid = 0
    alter vstep dc = 0.1
  end
  if $is_bright = 0
    alter vstep dc = 0.2
  end
  dc vramp_a $vsupply -0.2 -1m
  meas dc trip find v(ramp_a) when v(xpix_a.cmp)=$vhalf cross=1
  meas dc stack find i(vstack_a) when v(xpix_a.cmp)=$vhalf cross=1
  let stack_na = 1e9*stack
  echo "ramp_trip_{$level} = $&trip"
  echo "istack_{$level}_na = $&stack_na"
  if $is_dark = 0
    set trip_dark = "$&trip"
  end
  if $is_bright = 0
    set trip_bright = "$&trip"
    meas dc vdc_trip find v(vdc_a) when v(xpix_a.cmp)=$vhalf cross=1
    meas dc vsc_trip find v(vsc_a) when v(xpix_a.cmp)=$vhalf cross=1
    let drop_m7_mv = 1e3*($vsupply - vdc_trip)
    let drop_m8m9_mv = 1e3*vsc_trip
    let limiter_drop_mv = drop_m7_mv - drop_m8m9_mv
    echo "drop_m7_mv = $&drop_m7_mv"
    echo "drop_m8m9_mv = $&drop_m8m9_mv"
    echo "limiter_drop_mv = $&limiter_drop_mv"
  end
end

* saturated pixel at the ramp's last count must not trip
* The ramp bottom assumes x 25 mV above the dark trip and 256 counts of 1.14 mV.
let ramp_bottom = $trip_dark + 0.025 - 0.292
set ramp_bottom = "$&ramp_bottom"
alter vstep dc = 0.4
alter vramp_a dc = $ramp_bottom
op
let istack_saturated_na = 1e9*i(vstack_a)
let cmp_saturated = v(xpix_a.cmp)
echo "ramp_bottom = $ramp_bottom"
echo "istack_saturated_na = $&istack_saturated_na"
echo "cmp_saturated = $&cmp_saturated"

* ramp transient, photodiodes floating after reset
let start_b = $trip_dark + 0.06
let start_c = $trip_bright + 0.06
alterparam ramp_start_b = $&start_b
alterparam ramp_start_c = $&start_c
reset
tran 2n 36u 0 5n
meas tran pd_start_b find v(pd_b) at=3u
meas tran pd_start_c find v(pd_c) at=3u
meas tran t_bl_b when v(bl_b)=$vhalf fall=1
meas tran t_cmp_b when v(xpix_b.cmp)=$vhalf rise=1
meas tran pd_end_b find v(pd_b) when v(bl_b)=$vhalf fall=1
meas tran t_bl_c when v(bl_c)=$vhalf fall=1
meas tran t_cmp_c when v(xpix_c.cmp)=$vhalf rise=1
meas tran pd_end_c find v(pd_c) when v(bl_c)=$vhalf fall=1
let pd_injection_mv = 1e3*(pd_start_b - $vrst_op)
let pd_kick_mv = 1e3*(pd_end_b - pd_start_b)
let pd_kick_bright_mv = 1e3*(pd_end_c - pd_start_c)
echo "pd_injection_mv = $&pd_injection_mv"
echo "pd_kick_mv = $&pd_kick_mv"
echo "pd_kick_bright_mv = $&pd_kick_bright_mv"
set tran_plot = $curplot

* DC trip at the pd level just before each crossing, found in two passes
* A DC sweep right after a transient starts from stale diode charge and settles pd wrong,
* so the circuit is reset first.
reset
foreach pixel b c
  strcmp is_b $pixel b
  set pd_vec = v(pd_$pixel)
  set ramp_vec = v(ramp_$pixel)
  setplot $tran_plot
  meas tran pd_held find $pd_vec at=3u
  set pd_held = "$&pd_held"
  foreach pass 1 2
    let step = $pd_held - $vrst_op
    alter vstep dc = $&step
    dc vramp_a $vsupply -0.2 -0.2m
    meas dc trip_held find v(ramp_a) when v(xpix_a.cmp)=$vhalf cross=1
    set trip_held = "$&trip_held"
    setplot $tran_plot
    meas tran t_trip when $ramp_vec=$trip_held fall=1
    meas tran pd_at_trip find $pd_vec when $ramp_vec=$trip_held fall=1
    set pd_held = "$&pd_at_trip"
  end
  if $is_b = 0
    let lag_dark_ns = 1e9*(t_bl_b - t_trip)
    let lag_cmp_dark_ns = 1e9*(t_cmp_b - t_trip)
    echo "lag_dark_ns = $&lag_dark_ns"
    echo "lag_cmp_dark_ns = $&lag_cmp_dark_ns"
  else
    let lag_bright_ns = 1e9*(t_bl_c - t_trip)
    let lag_cmp_bright_ns = 1e9*(t_cmp_c - t_trip)
    echo "lag_bright_ns = $&lag_bright_ns"
    echo "lag_cmp_bright_ns = $&lag_cmp_bright_ns"
  end
end
.endc

.end
