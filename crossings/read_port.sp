* dashcolumn read port against the sense stage's trip current, at the bitline the cascode holds

* supplies
vvddc vddc 0 {vdd}
vvddl vddl 0 {vddl}

* bp and bn at 25 nA a unit, as the bias block makes them
ibp bp 0 50n
xbp bp bp vddc vddc sky130_fd_pr__pfet_01v8_lvt w=1 l=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
ibn vddc bn 50n
xbn bn bn 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sense stage, precharge off
* iprobe stands in for the selected port. Its sweep gives the trip current, and at
* zero it leaves the bitline at the level the cascode holds over a row.
xsense vddc vddl 0 bl pre_n hit bp bn fb sense
vpre pre_n 0 {vddl}
chit hit 0 10f
cfb fb 0 10f
iprobe bl 0 0
.nodeset v(xsense.s)={vdd} v(xsense.load)={vdd} v(xsense.sense)=0 v(hit)=0

* the 127 unselected rows
xm5pix bl 0 pix_mid 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 ad=0.122 as=0.088 pd=1.42 ps=0.84 m=127
xm6pix pix_mid 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.088 as=0.122 pd=0.84 ps=1.42 m=127

* pixel read port as drawn, rwl at VDDL and cmp at VDDC
* Its bitline is a source set to the sense stage's idle level before it is measured.
vport port_bl 0 0
vportm port_bl port 0
xm5 port vddl rd 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 ad=0.122 as=0.088 pd=1.42 ps=0.84
xm6 rd vddc 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.088 as=0.122 pd=0.84 ps=1.42

.control
* Each analysis opens a new plot, so figures are carried over as variables.

* idle bitline
op
let bl_idle = v(bl)
let hit_idle = v(hit)
set bl_idle = "$&bl_idle"
set hit_idle = "$&hit_idle"

* port current at that level
alter vport dc = $bl_idle
op
let port = i(vportm)
set port = "$&port"

* trip current
dc iprobe 0 600n 2n
let halfv = mean(v(vddl)) / 2
set halfv = "$&halfv"
meas dc trip when v(hit)=$halfv rise=1

* The bitline snaps to ground at the trip, so its level is taken one step below.
let below = trip - 2n
set below = "$&below"
meas dc bl_trip find v(bl) at=$below

* A hit already high with the port off would make the trip a false one.
if $hit_idle > $halfv
  echo "error: hit is high with the port off"
  quit 1
end

let bl_idle_mv = 1000 * $bl_idle
let bl_trip_mv = 1000 * bl_trip
let port_ua = 1e6 * $port
let trip_ua = 1e6 * trip
let port_over_trip = port_ua / trip_ua
echo "bl_idle_mv = $&bl_idle_mv"
echo "bl_trip_mv = $&bl_trip_mv"
echo "port_ua = $&port_ua"
echo "trip_ua = $&trip_ua"
echo "port_over_trip = $&port_over_trip"
.endc
.end
