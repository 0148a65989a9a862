# dashcolumn datasheet

dashcolumn is one pulse-width-modulation readout column for a 128-row image sensor on SKY130. It converts a 200 mV photodiode swing to an 8-bit code on 0.75 to 0.85 V of analog supply, draws 0.90 uW from the analog supply while it converts (worst of the dark, mid-scale and full-scale rows), and sleeps between frames at some 25 pA. Every pixel compares its photodiode with a falling ramp in a two-transistor subthreshold comparator, and the time of the comparator's flip, counted on a 4 MHz clock, is the code. The column contains 16 pixels as transistors, the load of the other 112 rows, the limiters, the bitline sense stage with its level shifter to 1.8 V, the ramp, the bias with its power-down header, and the conversion logic in SystemVerilog.

## Block diagram

```
 VDDA --[header]-- VDDC --- bias: IREF mirrors, vrst, bp/bn, nramp, ix
                                  |
 ramp: x (12 M3 replicas) --[reset switch]-- ramp --[MIM]-- bottom --[MIM]-- vss
                                                            |  sink (never stops),
                                                            |  held at VDDL between ramps
 sel[r] --> rowsel --> ramp_r[r] --> pixel[r] x16 ---- bl ---> sense: cascode, load, precharge,
 rwl[r], rst[r] ------------------->   |  vdc  vsc                inverter, level shifter --> hit
                                 limiter pair + feedback device <---- fb
                                 leak: the other 112 rows on bl, vdc, vsc, vrst and ramp

 clk, sleep, rst_n, ahead --> conversion logic --> sel, rwl, rst, pre_n, ramp_rst
                         hit --> synchroniser --> 8-bit counter --> code, code_row, valid
```

A pixel holds a pfet_01v8_lvt (M3, W=1.5 L=1) whose gate is the row's ramp line over an nfet_01v8_lvt (M4, W=0.5 L=2) whose gate is the photodiode. While the ramp is high M4 wins and the comparator output is low. As the ramp falls, the current of M3 grows exponentially and overtakes M4's, the output rises, and the read port (M5, M6) draws current from the bitline. A brighter pixel has a higher photodiode voltage, so it crosses later and reads a higher code.

The sense stage holds the bitline one VGS below VDDC on an NMOS cascode that carries a standing current of about 100 nA, so the bitline hardly moves. Above the cascode a small node is precharged at the start of each slot and loaded by a 300 nA mirror of the bias. Once the read port carries about 200 nA the node falls, the inverter flips, the load switches off and the level shifter raises hit. The sense stage's fb output then turns off the limiter's feedback device, which cuts the fired comparator's current, and the limiter pair caps that current in every case.

## Operation

A row takes one slot of 264 counts (66 us at 4 MHz). In the first 8 counts (the hold) the bitline is precharged and the ramp is held at its start level x. At the ramp start ramp_rst falls, the row's sel and rwl rise, and the ramp falls for 256 counts at about 1.45 mV a count. The row's ramp line joins the ramp only then, so every comparator stays off through the hold and takes its whole kick on its own photodiode during the ramp. The idle line's swing lifts the released ramp by about 3 mV, the same in every row. The counter stops at the first clock edge that sees the synchronised hit, takes off the synchroniser's two counts, and gives code = floor((t_hit - t_ramp_start) / 250 ns), clamped to 0 and 255. A bitline that is already low at the ramp start reads 0, and a pixel that never crosses reads 255. The code leaves with valid and code_row as soon as the counter stops, three counts after the count of the code, and 258 counts after the ramp start for a pixel that never crosses.

The reset pointer runs N rows (the input ahead) ahead of the read pointer and holds its row's rst high from count 1 to count 7 of a slot, inside the hold, so the exposure is N slots and one count. The reset starts after the last read row has been deselected and ends before the ramp starts. A fired pixel lifts vsc until its row is deselected, and every floating photodiode follows vsc through its M4 gate, so a reset that overlapped a ramp would leave the reset row with another row's light in its code. While sleep is high, the header and the IREF input are open, and every row line is low. After the release the logic waits t_wake (28 counts) before it resets a row. The reset pointer then starts at row 0 and runs alone for N slots, and row 0 is the first row read and flagged valid, with a whole exposure behind it. The first ramp starts 35 to 36 counts after the release.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdda | supply | 0.75 to 0.85 V | analog supply, feeds the header |
| vddl | supply | 1.71 to 1.89 V | logic supply, the bottom-plate hold of the ramp and the row lines |
| vss | supply | 0 V | ground |
| iref | in | 50 nA into the column | bias reference, from a PMOS source on VDDA |
| clk | in | VDDL logic | 4 MHz count clock |
| rst_n | in | VDDL logic, low active | logic reset, asserted asynchronously |
| sleep | in | VDDL logic, high asleep | power-down of the column and the logic |
| ahead[6:0] | in | VDDL logic | rows N by which resets lead reads (1 to 127, 0 is taken as 1) |
| code[7:0] | out | VDDL logic | code of the row in code_row |
| code_row[6:0] | out | VDDL logic | row of the code |
| valid | out | VDDL logic | high for one count with each code |
| pd[15:0] | analog | | photodiode nodes of the 16 transistor rows, for bench sources and probes |

Inside the column the logic drives sel[r], rwl[r] and rst[r] for every row, pre_n and ramp_rst, and the sense stage returns hit. Every one of these lines leaves a flip-flop.

## Timing

| Quantity | Counts | Time at 4 MHz |
|---|---|---|
| Slot | 264 | 66 us |
| Hold (precharge, ramp held, no row selected) | 8 | 2 us |
| Ramp | 256 | 64 us |
| Reset pulse, counts 1 to 7 of the slot | 6 | 1.5 us |
| Reset end to the ramp start | 1 | 0.25 us |
| t_wake, release to the first reset | 28 | 7 us |
| Release to the first ramp start | 35 to 36 | 8.75 to 9.0 us |
| Synchroniser latency, subtracted from the count | 2 | 0.5 us |
| Ramp start to valid | code + 3, or 258 with no edge | up to 64.5 us |
| Frame of 128 rows | 33 792 | 8.45 ms |

## Operating conditions

| Quantity | Range |
|---|---|
| Analog supply | 0.75 to 0.85 V |
| Logic supply | 1.71 to 1.89 V |
| Temperature | 0 to 70 C |
| Reference current | 50 nA |
| Photodiode swing for full scale | 200 mV above the dark level |
| Devices | nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt (L of 0.35 um or more), cap_mim_m3_1, diode_pd2nw_05v5 |

## Results

Every figure below comes from one whole `signoff run` of `signoff/dashcolumn.toml` (the CI script on a fresh clone) and of `signoff/slice.toml` (in the same clone) on commit 558bda9, at the corners tt (0.80 V, 27 C), ss_cold (0.75 V, 0 C, high passives, VDDL 1.89 V) and ff_hot (0.85 V, 70 C, low passives, VDDL 1.71 V). The pixel, the limiter and the sense stage are simulated as extracted from the drawn slice, with every other block as its transistor schematic, and signoff labels such a mixed run as schematic. The model rows come from the column model fed by block runs at the same corner (see Column model, `doc/model.md`). The logic rows come from RTL simulation in Icarus and from the stock OpenROAD flow. The plots below are drawn by `doc/plots.py` (`make plots`) from the logs of the same run, which each plot names.

| Row | Source | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| Code span of the 200 mV swing, logic in the loop | schematic, extracted leaves | at least 128 codes | 163 | 166 | 164 | met |
| INL against photodiode voltage at the ramp start, end-point | model | at most 2 LSB | 0.52 | 1.45 | 0.59 | met |
| The same on one drawn pixel at eleven levels, logic in the loop (own row) | schematic, extracted leaves | at most 2 LSB | 0.53 | 0.62 | 0.44 | met |
| Model code against transistor conversions | model and schematic | at most 2 LSB | 1 | 1 | 1 | met |
| Delay from ramp crossing to sensed bitline | schematic, extracted leaves | at most 500 ns | 367 | 494 | 326 | met |
| Spread of that delay across the codes | schematic, extracted leaves | at most 250 ns | 123 | 93 | 126 | met |
| Delay on the slice alone | extracted slice | at most 500 ns | 372 | 488 | 335 | met |
| Switching-point sigma at mid-scale, 30 samples | schematic, extracted leaves | at most 15 mV | 7.0 | | | met |
| Analog power, worst of dark, mid and full scale | schematic, extracted leaves | at most 1.2 uW | 0.90 | | | met |
| Logic-supply power of the bench drivers (reported) | schematic | | 0.054 uW | | | reported |
| Power-down current from VDDA | schematic, extracted leaves | at most 5 nA | | | 0.025 | met |
| Release to a conversion within 1 LSB | schematic, extracted leaves | at most 10 us | 6.0 | 6.5 | 5.5 | met |
| First valid row after a long sleep in light, logic in the loop (own row) | schematic, extracted leaves | at most 1 LSB | 0.14 | 0.35 | 0.28 | met |
| Crosstalk: a mid-scale code against the row read before it, logic in the loop (own row) | schematic, extracted leaves | at most 1 LSB | 0.07 | 0.10 | 0.29 | met |
| Model code under constant light against a column run with the logic, at the shortest good lead (own row) | model and schematic | at most 2 LSB | 0 | | | met |
| Comparator input-referred noise, an estimate from .noise, dark pixel (pd at vrst) | schematic, extracted leaves | at most 1 mV (stretch) | 0.29 | 0.28 | 0.31 | met |
| Dark margin from the ramp start, least of 30 samples (own row) | schematic, extracted leaves | above 0 mV | 11.3 | 17.6 | 8.9 | met |
| Logic testbench failures | RTL, Icarus | 0 | 0 | | | met |
| Unknown outputs after reset | RTL, Icarus | 0 | 0 | | | met |
| Routing and antenna violations of the logic | OpenROAD flow | 0 | 0 | | | met |
| Worst setup slack, slow and fast, 5 % derate | OpenROAD flow | at least 0 ns | 194.1 | | | met |
| Worst hold slack, slow and fast, 5 % derate | OpenROAD flow | at least 0 ns | 0.131 | | | met |
| Pixel pitch (reported) | layout | | 12.2 x 11.2 um | | | drawn |

The switching-point sigma reads 7.0 mV in this run against 10.0 mV on commit b4b92cc, with the same comparator. The trip bench holds the ramp block in its netlist, and that block gained four devices, so the fixed seeds now fall differently and the 30 samples are another draw. The model's 128 separately drawn comparators give 8.4 to 8.8 mV, as before.

The column model also gives these figures for the 128-row column at each corner.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| LSB on the photodiode (mV) | 1.25 | 1.16 | 1.33 |
| INL, best fit (LSB) | 0.51 | 1.36 | 0.47 |
| Switching-point sigma over 128 separately drawn pixels (mV) | 8.56 | 8.81 | 8.45 |
| Fixed-pattern noise before any correction (LSB) | 6.8 | 7.6 | 6.4 |
| Comparator noise, an estimate from .noise, dark pixel (mV) | 0.27 | 0.26 | 0.29 |
| Saturation SNR, temporal noise only (dB) | 45.5 | 45.8 | 45.1 |
| Saturation SNR with the fixed-pattern noise (dB) | 27.3 | 27.1 | 27.4 |
| Ramp slope (mV a count) | 1.50 | 1.38 | 1.63 |
| Photodiode node (fF) | 39.1 | 41.3 | 36.8 |
| Dark margin, mean and sigma over 30 drawn columns (mV) | 30.9, 13.5 | 32.9, 13.5 | 39.3, 13.3 |
| Expected dark pixels at code 0 in a 128 x 128 array | 177 | 121 | 26 |
| Top margin, mean and sigma over 30 drawn columns (mV) | 106.5, 22.7 | 64.8, 22.1 | 136.0, 22.3 |
| Expected full-scale pixels at code 255 in a 128 x 128 array | 0.02 | 27.7 | 9e-6 |
| Start level x, sigma over 30 drawn columns (mV) | 3.96 | 4.23 | 3.72 |
| Leads that hold the INL against light within 2 LSB | 14 to 127 | 45 to 127 | 11 to 127 |

The fixed-pattern noise is the comparator's own switching-point spread and is meant to be removed by a dark-frame correction off the column. The saturation SNR is set by the photocharge's shot noise on the 37 to 41 fF node. Both comparator noise figures hold a dark pixel (pd at vrst, the ramp at its switching point), and the SNR takes that figure for the comparator; no run of the project gives the comparator's noise at mid or full scale.

## Transfer and INL

![Transfer and INL of the column model](transfer.png)

The INL is read against the photodiode voltage that the exposure leaves when the conversion starts. The comparator's kick on its own photodiode through M4 comes from the converter, so it is part of the transfer. It grows nearly in proportion to the swing (7.1 mV for a dark pixel and 11.0 mV at 240 mV of swing at tt, in the model's delay runs) and so bends the code very little, because the row is selected only at the ramp start and every comparator takes its whole kick during the ramp. The code rises by about 0.8 codes a millivolt of photodiode swing, and a dark pixel reads 18 to 25 codes above 0. The ramp's own bow takes part of the comparator's curvature back. Without it the model's INL would be 1.61, 1.31 and 1.60 LSB at tt, ss_cold and ff_hot. The pd INL bench converts one drawn pixel at eleven light levels from dark to about 200 mV, with the logic in the loop at a lead of one and no light during the ramp, and reads 0.53, 0.62 and 0.44 LSB end-point against pd at the ramp start.

## Delay against code

![Delay against code](delay.png)

The delay runs from the instant the ramp passes a pixel's DC switching level to the sensed edge. It is longest at the dark end, where the comparator's current is smallest and its output lags the ramp by its capacitance over its output conductance. The switching level is taken for the photodiode as it stands just before the crossing (100 ns before it, in the delay bench), so the kick that the comparator's output gives its own floating photodiode through M4 before the crossing moves the crossing, not the delay, and it shows in the code (Transfer and INL). At ss_cold the brightest codes slow down again, because the read port needs cmp near 0.57 V there to reach the trip current and cmp rises slowly as it nears VDDC. The delay adds a nearly constant offset to every code, and its spread across the codes enters the INL, which the model takes in.

## Power against light

![Analog power against light](power.png)

The analog supply current is set by the bias (IREF of 50 nA and its mirrors), the ramp sink and the comparator of the selected row. A brighter pixel crosses later and at a higher current, which grows exponentially with the photodiode voltage, so the power rises with light. Once the pixel has fired, the feedback device cuts its current, and the limiters cap it in every case. An over-range pixel (400 mV) draws 1.26 uW. The sense stage adds a standing current of about 100 nA from the ramp start until its pixel fires. In power-down the header and the IREF input are open, and the column draws 25 pA at ff_hot.

## Wake-up

![Code error of the first conversion after a long sleep](wake.png)

After a long sleep VDDC, vrst and x start from 0 V. The bias kicks its lines for about 2 us after the release, and the first conversion is within 1 LSB of a running column's when its ramp starts 6.0 us (tt), 6.5 us (ss_cold) and 5.5 us (ff_hot) after the release. The logic's first ramp starts 8.75 to 9.0 us after the release. The first valid row then comes one slot later, after the reset pointer's lead. With the logic in the loop and light on the photodiodes through the sleep, that first valid row reads within 0.14 LSB (tt), 0.35 LSB (ss_cold) and 0.28 LSB (ff_hot) of a settled one.

## Crosstalk between rows

A pixel's code depends on its own light and on nothing that other rows of its column saw. When a read pixel fires, its comparator lifts the shared vsc node until the row is deselected, and every floating photodiode follows vsc through its M4 gate and falls back with it. Every reset therefore lies inside the hold, after the last row is deselected and before the ramp starts, so each exposing photodiode sees both edges. The crosstalk bench reads a mid-scale row right after, and reset during, a dark row, a full-scale row and an over-range row that never fires, with the logic in the loop and light on through every conversion. The three mid-scale codes differ by at most 0.07 LSB (tt), 0.10 LSB (ss_cold) and 0.29 LSB (ff_hot), and the ramp after each of the three rows runs within 0.03 mV of the others at its start and 100 and 200 counts on. The difference includes that of the three drawn pixels that carry the mid-scale rows.

## Transfer against light

The pixel has no shutter, so light keeps charging the photodiode through its own conversion. With the reset pointer N rows ahead, a pixel has been exposed for 264 N + 1 counts when its ramp starts, and one that crosses at count n has gathered (264 N + 1 + n) / (264 N + 1) times that light. At short leads the code is therefore not linear in light. The comparator also kicks its own photodiode through M4 before it crosses, by some 5 to 10 mV in the dark and 11 mV (tt) to 20 mV (ff_hot) near full scale, and at ss_cold the kick falls again toward full scale, which bends the code the other way at long leads. The column model gives the INL against light, end-point over 0 to 200 mV of swing by the ramp start (page Column model).

| Lead N | tt | ss_cold | ff_hot |
|---|---|---|---|
| 1 | 62.0 | 74.0 | 52.6 |
| 2 | 18.1 | 27.2 | 20.2 |
| 4 | 8.69 | 11.95 | 6.82 |
| 8 | 3.61 | 5.79 | 2.70 |
| 16 | 1.64 | 3.27 | 1.08 |
| 32 | 0.85 | 2.26 | 0.39 |
| 64 | 0.55 | 1.82 | 0.28 |
| 127 | 0.42 | 1.62 | 0.42 |
| Leads within 2 LSB | 14 to 127 | 45 to 127 | 11 to 127 |

Leads from 45 to 127 hold the INL against light within 2 LSB at all three corners. At a lead of 1 or 2 a bright pixel gains enough during its ramp that it never crosses and reads 255. One column run at tt with the logic in the loop at lead 14 and constant light reads 16, 100 and 182 for no light, 101 mV and 198 mV, and the model fed with the run's own dark level gives the same three codes.

## Dark signal

The photodiode's own junction leakage raises a dark pixel during its exposure. The dark bench resets a photodiode, leaves it dark for the longest exposure (127 slots, 8.38 ms) and converts two probe rows for that corner's LSB. It runs at a gmin of 1e-18 S, because ngspice's default puts about 0.4 pA across the junction, which is more than its leakage below 70 C. The figures rest on the kit's diode model alone.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Drift over 127 slots (mV) | 3.0 | 0.03 | 459, to VDDC |
| The same in LSB of the corner | 2.3 | 0.02 | 327 |
| Rate over the first millisecond (mV/ms) | 0.36 | 0.003 | 120 |

At 70 C the junction leaks about 4.3 pA, so a dark pixel gains about 8 mV (6 LSB) in one slot and reads full scale after some 25 slots of exposure. The longest exposures are usable only well below 70 C, and a dark-frame correction must be taken at the exposure and temperature of use.

## Code window under mismatch

The 256 codes must hold the span and both ends of every pixel's spread. A dark pixel whose switching level lies above the ramp start reads 0, and a full-scale pixel whose edge comes at count 255 or later reads 255. The model bench draws 30 columns (bias, ramp block, a dark and a full-scale pixel with their limiters) with mismatch on and gives the expected number of such pixels in a 128 x 128 array from a normal fit. It expects 177 (tt), 121 (ss_cold) and 26 (ff_hot) dark pixels at code 0, and 27.7 full-scale pixels at code 255 at ss_cold (0.02 at tt and fewer than 0.001 at ff_hot). At the crossings of the specification's ranges the full-scale code comes closer to 255. Taking each crossing's full-scale code and span from the column bench (make crossings on commit 4db49cd, an earlier design with the row selected in the hold) with the CI corners' top sigma of 22 mV gives these rough estimates of full-scale pixels at 255 in a 128 x 128 array.

| Crossing | Full-scale code | Top margin (mV) | Expected pixels at 255 |
|---|---|---|---|
| ff_hot_rc_high | 224 | 30 | 1400 |
| fs_hot_low | 209 | 49 | 230 |
| fs_cold | 206 | 51 | 170 |
| ss_hot | 190 | 79 | 3 |
| ff_cold | 181 | 88 | 0.7 |
| ff_hot_low | 181 | 90 | 0.4 |
| the other three | 158 to 178 | 99 to 139 | below 0.1 |

The column's start level x spreads by about 4 mV from column to column, and the ramp sink's own mismatch sets most of the top margin's spread, so the column gains spread by about 5 % rms before any correction. The dark margin row of the specification work (every sample above 0 mV) holds on the margin bench, which leaves out the reset injection and the select kick.

## Conversion logic

The control and the counter are synthesisable SystemVerilog in `rtl/` (ports and operation in Conversion logic, `doc/logic.md`). A self-checking testbench runs them against a model of the column's hit timing and checks the codes and every sequencing rule. In the column benches the same RTL is compiled by Verilator and runs inside ngspice through d_cosim, and its row lines reach the column through the kit's sky130_fd_sc_hd buffers at VDDL. There the logic's codes equal the codes taken from the sensed edge times at every corner. Through the stock OpenROAD flow on sky130_fd_sc_hd the logic is 1176 cells after synthesis (337 flip-flops, mostly the registered row decoders of 128 rows, one for sel and rwl together and one for rst) on a die of 183 x 183 um.

## Layout

![Four-pixel slice](slice.png)

The drawn slice holds four pixels, the limiter pair with its feedback device and the bitline sense stage. It is clean in Magic DRC and KLayout DRC, matches its schematic in netgen LVS, and is simulated after extraction. The pixel pitch is 12.2 x 11.2 um, set mostly by the 6.5 um photodiode and the column lines beside it.

## Open items

| Item | State |
|---|---|
| Limiter drop matching | 9.9 to 13.6 mV at the bright end against a 0.9 mV budget. The INL, which takes it in, is met. |
| Crossing runs | the column bench at all nine crossings on the design with every reset in the hold, before the last four changes, the other benches at fewer (page Crossing runs) |
| Expected dark zeros | 26 to 177 of 16384 pixels against fewer than one |
| Expected full-scale clips | 27.7 of 16384 pixels at ss_cold |
| Ramp start after the hold | 0.46 LSB above the settled x at ss_cold against 0.25 LSB |
| Dark signal at 70 C | a dark pixel reaches full scale after some 25 slots of exposure |

These are the rows of `signoff/pending`, which CI prints.
