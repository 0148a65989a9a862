# Conversion logic

The conversion control and the 8-bit counter sit in `rtl/`, one SystemVerilog module a file under `dashcolumn_logic`. They run on the 4 MHz count clock, and every line to the column leaves a flip-flop. sleep and hit are asynchronous and pass two-flop synchronisers. rst_n is asserted asynchronously and released on the clock.

| Port | Direction | Function |
|---|---|---|
| clk | in | 4 MHz count clock |
| rst_n | in | reset, low active |
| sleep | in | high asleep |
| hit | in | high once the bitline has fallen |
| ahead[6:0] | in | rows N by which the reset pointer leads the read pointer (0 is taken as 1) |
| sel[127:0], rwl[127:0], rst[127:0] | out | row lines |
| pre_n, ramp_rst | out | bitline precharge and ramp hold |
| code[7:0], code_row[6:0] | out | code of a read row and its row |
| valid | out | high for one count with each code |

## Operation

A slot takes 264 counts. In the first 8 (the hold) pre_n is low and ramp_rst is high, and no row is selected. At the ramp start ramp_rst falls and the read row's sel and rwl rise in the same count, and both stay until the slot ends 256 counts later. sel and rwl leave one registered decoder. A row selected in the hold would have its ramp line at the start level x, where a dark pixel's comparator already half conducts and kicks its own photodiode before the ramp starts, which bends the dark end of the transfer (page Design notes, Kick before the ramp start). The reset pointer runs N rows ahead of the read pointer and holds its row's rst high from count 1 to count 7 of each slot, inside the hold. The reset starts after the last read row is deselected and ends before the ramp starts, because a fired pixel lifts vsc and every floating photodiode follows it through M4: a photodiode released between the rise and the fall keeps another row's light as an error (page Design notes, Resets across the ramp start).

The counter restarts at each ramp start and stops at the first edge that sees the synchronised hit. That edge comes two counts after the edge that follows the hit, so the counter takes 2 off and clamps at 0. The code is then floor((t_hit − t_ramp_start) / 250 ns), limited to 0 to 255. A bitline that is already low at the ramp start reads 0, and a conversion with no hit by the ramp's end reads 255.

While sleep is high every sel, rwl and rst is low, and pre_n and ramp_rst are high. The outputs go idle within 4 counts of the pin, because the sleep passes the synchroniser, the state register and the output register. After the release nothing is reset for 28 counts (t_wake, counted from the pin), and the first slot starts one count before the first rst. The reset pointer then starts at row 0 and runs alone for N slots, with no sel, rwl or valid, so the first row read is row 0 with a whole exposure behind it. The first ramp start after a release comes 35 to 36 counts (8.75 to 9.0 us) after it, because the ramp also runs in the slots of the reset pointer alone. A sleep during a row ends that row with no valid.

## Testbench

`tb/logic_tb.sv` runs the logic against a model of the column's hit timing. Each row's pixel gets its crossing time when its rst rises: a random pd (fixed seed) from 40 mV below the dark level to 330 mV above it, on a ramp of 1.45 mV a count that meets a dark pixel 40 mV after its start. Once the pixel has crossed and its rwl is high, the bitline falls, and hit follows it after 100 ns. The precharge restores the bitline within 20 ns. A few rows stand for the special cases: row 3 has crossed before the ramp start, the bitline stays low through the hold before row 4 (no row is selected in the hold, so the bench keys it to the row read before), rows 5 to 10 fire 0.45 to 1.99 counts after the ramp start, row 11 fires in the last count, row 12 has a 500 ns sense edge that comes after the ramp's end, and row 13 never crosses.

The scenario runs two frames with N = 5, then a sleep in the middle of a ramp before its pixel fires, a wake-up with ahead = 0, a sleep in a hold, and a wake-up with N = 127 that is interrupted by a second sleep during its wait. Sleep and hit change away from the clock edges.

The outputs are sampled in the middle of every count. Codes are compared with the hit and ramp-start times that the simulation records, so a hit exactly on a clock edge may read either of its two counts.

| Check | What it holds |
|---|---|
| code_transfer | code = floor((t_hit − t_ramp_start) / 250 ns) for each random pd (242 conversions) |
| dark_start | a pixel that crossed before the ramp start and a bitline low through the hold both read 0 |
| latency_window | hits in the first two counts read 0 and 1 exactly |
| full_scale | a hit in the last count, a hit after the ramp's end and no hit read 255 |
| rwl_at_ramp_start | rwl rises only in the count in which ramp_rst falls, is never high in the hold, and stays on the read row to the slot's end |
| rst_in_sleep | every rst is low asleep and in the wake-up wait, and the first rst comes at least 28 counts after the release |
| first_ramp | the first ramp start comes at most 9.5 us after the release |
| wake_sequence | after a release, N slots reset rows 0 to N − 1 with no sel, then row 0 is the first row read and the first valid |
| reset_lead | in every read slot rst is on the row N ahead, and the read row was reset N slots before |
| slot_timing | every slot is 264 counts, with ramp_rst high for the first 8, rst from count 1 to count 7, and sel from count 8 to the end |
| one_hot | sel, rwl and rst each have at most one line high |
| precharge_in_hold | pre_n is low in the hold and nowhere else |
| sleep_idle | asleep and in the wake-up wait, no sel or rwl, and pre_n and ramp_rst high |
| sleep_abort | a sleep in a ramp before the pixel fires, and one in a hold, give no valid |
| row_wrap | both pointers step one row a slot and wrap from 127 to 0 |
| valid_strobe | one valid for each read row, one count long, with that row in code_row |

Each check counts its runs and failures and prints a table of them. A check that ran fewer times than its scenario should give counts as a failure, so a check cannot pass by not running. The bench prints `failures = N`, the sum, with each failed check named on a line above it.

`tb/reset_tb.sv` asserts rst_n before the first clock edge with sleep and hit low, holds it for 6 counts, and releases it away from the edge. It samples every output bit during the reset and for 600 counts after the release, which covers the wake-up wait, a slot of the reset pointer alone and the first conversion. It prints `reset_unknowns = N`, the number of output bits that were X or Z in any sample.

`make logic` runs both through `benches/logic_bench.py` in Icarus Verilog, which fails if a tool is missing, a compile or a run fails, or a count is not printed. The rows logic_failures and logic_reset read its two figures. `signoff sim` at tt gave 0 failures and 0 unknown output bits, in about 12 s.

## Planted fault

The fault `wake_wait_short` (`tests/cases/wake_wait_short.patch`) takes one count too many off the wake-up wait, so the first rst after a release comes less than 28 counts after the pin (27.2 to 27.6 counts in the bench). On a patched copy the bench reports 3 failures, all in rst_in_sleep, one for each release that leads to a run.
