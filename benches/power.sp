* dashcolumn power bench: supply currents over the dark, mid-scale, full-scale and over-range conversions

.include $ROOT/spice/slice.spice
.include $ROOT/spice/column.spice
.include $ROOT/benches/column_drive.inc
.include $ROOT/benches/column_rows.inc

.save v(ramp_rst) i(vvdda) i(vvddl)

.control
set wr_singlescale
set wr_vecnames
tran 5n 331u 0 50n
wrdata power.dat v(ramp_rst) i(vvdda) i(vvddl)
.endc
.end
