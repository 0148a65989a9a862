* dashcolumn column bench: four rows converted with the conversion logic in the loop

.include $ROOT/spice/slice.spice
.include $ROOT/spice/column.spice
.include $ROOT/benches/column_drive.inc
.include $ROOT/benches/logic_drive.inc
.include $ROOT/benches/column_logic_rows.inc
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.save v(hit) v(ramp_rst) v(ramp) v(xcol.xramp.x) v(xcol.xramp.bottom) v(xcol.xramp.rst_late) v(pd0) v(pd1) v(pd2) v(pd3)
+ v(xcol.vrst) v(xcol.bl) v(xcol.vddc) v(valid) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(others)

.control
set wr_singlescale
set wr_vecnames
tran 5n 339u 0 50n
wrdata column.dat v(hit) v(ramp_rst) v(ramp) v(xcol.xramp.x) v(xcol.xramp.bottom) v(xcol.xramp.rst_late) v(pd0) v(pd1) v(pd2) v(pd3) v(xcol.vrst) v(xcol.bl) v(xcol.vddc)
+ v(valid) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(others)
.endc
.end
