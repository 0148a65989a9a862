* dashcolumn column bench: four rows exposed and converted in sequence

.include $ROOT/spice/slice.spice
.include $ROOT/spice/column.spice
.include $ROOT/benches/column_drive.inc
.include $ROOT/benches/column_rows.inc

.save v(hit) v(ramp_rst) v(ramp) v(xcol.xramp.x) v(xcol.xramp.bottom) v(xcol.xramp.rst_late) v(pd0) v(pd1) v(pd2) v(pd3)
+ v(xcol.vrst) v(xcol.bl) v(xcol.vddc)

.control
set wr_singlescale
set wr_vecnames
tran 5n 331u 0 50n
wrdata column.dat v(hit) v(ramp_rst) v(ramp) v(xcol.xramp.x) v(xcol.xramp.bottom) v(xcol.xramp.rst_late) v(pd0) v(pd1) v(pd2) v(pd3) v(xcol.vrst) v(xcol.bl) v(xcol.vddc)
.endc
.end
