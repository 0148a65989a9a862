# dashcolumn datasheet

dashcolumn is one pulse-width-modulation readout column for a 128-row image sensor on SKY130. It converts a 200 mV photodiode swing to an 8-bit code on 0.75 to 0.85 V of analog supply, draws 0.80 uW from the analog supply while it converts (worst of the dark, mid-scale and full-scale rows), and sleeps between frames at some 24 pA. Every pixel compares its photodiode with a falling ramp in a two-transistor subthreshold comparator, and the time of the comparator's flip, counted on a 4 MHz clock, is the code. The column contains 16 pixels as transistors, the load of the other 112 rows, the limiters, the bitline sense stage with its level shifter to 1.8 V, the ramp, the bias with its power-down header, and the conversion logic in SystemVerilog.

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

A row takes one slot of 264 counts (66 us at 4 MHz). In the first 8 counts (the hold) the row is selected, the bitline is precharged and the ramp is held at its start level x. At the ramp start ramp_rst falls, rwl rises, and the ramp falls for 256 counts at about 1.45 mV a count. The counter stops at the first clock edge that sees the synchronised hit, takes off the synchroniser's two counts, and gives code = floor((t_hit - t_ramp_start) / 250 ns), clamped to 0 and 255. A bitline that is already low at the ramp start reads 0, and a pixel that never crosses reads 255. The code leaves with valid and code_row in the hold of the next slot.

The reset pointer runs N rows (the input ahead) ahead of the read pointer and holds its row's rst high for the first 32 counts of a slot, so the exposure is N slots less those 32 counts. While sleep is high, the header and the IREF input are open, and every row line is low. After the release the logic waits t_wake (28 counts) before it selects or resets a row. The reset pointer then starts at row 0 and runs alone for N slots, and row 0 is the first row read and flagged valid, with a whole exposure behind it. The first ramp starts 36 to 37 counts after the release.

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
| Hold (select, precharge, ramp held) | 8 | 2 us |
| Ramp | 256 | 64 us |
| Reset pulse | 32 | 8 us |
| t_wake, release to the first select or reset | 28 | 7 us |
| Release to the first ramp start | 36 to 37 | 9.0 to 9.25 us |
| Synchroniser latency, subtracted from the count | 2 | 0.5 us |
| Ramp start to valid | 258 | 64.5 us |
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

Every figure below comes from one whole `signoff run` of `signoff/dashcolumn.toml` (the CI script on a fresh clone) and of `signoff/slice.toml` (in the same clone) on commit b4b92cc, at the corners tt (0.80 V, 27 C), ss_cold (0.75 V, 0 C, high passives, VDDL 1.89 V) and ff_hot (0.85 V, 70 C, low passives, VDDL 1.71 V). The pixel, the limiter and the sense stage are simulated as extracted from the drawn slice, with every other block as its transistor schematic, and signoff labels such a mixed run as schematic. The model rows come from the column model fed by block runs at the same corner (see Column model, `doc/model.md`). The logic rows come from RTL simulation in Icarus and from the stock OpenROAD flow. The plots below are drawn by `doc/plots.py` (`make plots`) from the logs of the same run, which each plot names.

| Row | Source | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| Code span of the 200 mV swing, logic in the loop | schematic, extracted leaves | at least 128 codes | 166 | 171 | 166 | met |
| INL against photodiode voltage, end-point | model | at most 2 LSB | 0.55 | 1.75 | 0.53 | met |
| Model code against transistor conversions | model and schematic | at most 2 LSB | 1 | 1 | 0 | met |
| Delay from ramp crossing to sensed bitline | schematic, extracted leaves | at most 500 ns | 394 | 490 | 348 | met |
| Spread of that delay across the codes | schematic, extracted leaves | at most 250 ns | 148 | 81 | 137 | met |
| Delay on the slice alone | extracted slice | at most 500 ns | 397 | 466 | 352 | met |
| Switching-point sigma at mid-scale, 30 samples | schematic, extracted leaves | at most 15 mV | 10.0 | | | met |
| Analog power, worst of dark, mid and full scale | schematic, extracted leaves | at most 1.2 uW | 0.80 | | | met |
| Logic-supply power of the bench drivers (reported) | schematic | | 0.053 uW | | | reported |
| Power-down current from VDDA | schematic, extracted leaves | at most 5 nA | | | 0.024 | met |
| Release to a conversion within 1 LSB | schematic, extracted leaves | at most 10 us | 6.5 | 9.5 | 6.0 | met |
| First valid row after a long sleep in light, logic in the loop (own row) | schematic, extracted leaves | at most 1 LSB | 0.19 | 0.65 | 0.13 | met |
| Comparator input-referred noise, an estimate from .noise | schematic, extracted leaves | at most 1 mV (stretch) | 0.29 | 0.28 | 0.30 | met |
| Dark margin from the ramp start, least of 30 samples (own row) | schematic, extracted leaves | above 0 mV | 11.6 | 18.0 | 5.6 | met |
| Logic testbench failures | RTL, Icarus | 0 | 0 | | | met |
| Unknown outputs after reset | RTL, Icarus | 0 | 0 | | | met |
| Routing and antenna violations of the logic | OpenROAD flow | 0 | 0 | | | met |
| Worst setup slack, slow and fast, 5 % derate | OpenROAD flow | at least 0 ns | 193.0 | | | met |
| Worst hold slack, slow and fast, 5 % derate | OpenROAD flow | at least 0 ns | 0.107 | | | met |
| Pixel pitch (reported) | layout | | 12.2 x 11.2 um | | | drawn |

The column model also gives these figures for the 128-row column at each corner.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| LSB on the photodiode (mV) | 1.26 | 1.13 | 1.37 |
| INL, best fit (LSB) | 0.49 | 1.67 | 0.34 |
| Switching-point sigma over 128 separately drawn pixels (mV) | 8.58 | 8.81 | 8.49 |
| Fixed-pattern noise before any correction (LSB) | 6.8 | 7.8 | 6.2 |
| Comparator noise, an estimate from .noise (mV) | 0.27 | 0.25 | 0.28 |
| Saturation SNR, temporal noise only (dB) | 45.3 | 45.6 | 44.9 |
| Saturation SNR with the fixed-pattern noise (dB) | 27.3 | 27.1 | 27.4 |
| Ramp slope (mV a count) | 1.48 | 1.35 | 1.62 |
| Photodiode node (fF) | 36.8 | 39.0 | 34.5 |

The fixed-pattern noise is the comparator's own switching-point spread and is meant to be removed by a dark-frame correction off the column. The saturation SNR is set by the photocharge's shot noise on the 37 fF node.

## Transfer and INL

![Transfer and INL of the column model](transfer.png)

The code rises by about 0.8 codes a millivolt of photodiode swing, and a dark pixel reads 15 to 22 codes above 0. With M3 at W=1.5 L=1 the switching-point sigma is 8.5 to 8.8 mV over 128 drawn pixels, so the least dark margin of 30 samples fell to 5.6 mV at ff_hot, and a large array will hold some dark pixels that cross before the ramp starts and read 0. The ramp's own bow takes part of the comparator's curvature back. Without it the model's INL would be 1.75, 1.16 and 1.56 LSB at tt, ss_cold and ff_hot.

## Delay against code

![Delay against code](delay.png)

The delay runs from the instant the ramp passes a pixel's DC switching level to the sensed edge. It is longest at the dark end, where the comparator's current is smallest and its output lags the ramp by its capacitance over its output conductance, and at every code it includes the kick that the comparator's output gives its own floating photodiode through M4. At ss_cold the brightest codes slow down again, because the read port needs cmp near 0.57 V there to reach the trip current and cmp rises slowly as it nears VDDC. The delay adds a nearly constant offset to every code, and its spread across the codes enters the INL, which the model takes in.

## Power against light

![Analog power against light](power.png)

The analog supply current is set by the bias (IREF of 50 nA and its mirrors), the ramp sink and the comparator of the selected row. A brighter pixel crosses later and at a higher current, which grows exponentially with the photodiode voltage, so the power rises with light. Once the pixel has fired, the feedback device cuts its current, and the limiters cap it in every case. An over-range pixel (400 mV) draws 1.13 uW. The sense stage adds a standing current of about 100 nA from the ramp start until its pixel fires. In power-down the header and the IREF input are open, and the column draws 24 pA at ff_hot.

## Wake-up

![Code error of the first conversion after a long sleep](wake.png)

After a long sleep VDDC, vrst and x start from 0 V. The bias kicks its lines for about 2 us after the release, and the first conversion is within 1 LSB of a running column's when its ramp starts 6.5 us (tt), 9.5 us (ss_cold) and 6.0 us (ff_hot) after the release. The logic's first ramp starts 9.0 to 9.25 us after the release. The first valid row then comes one slot later, after the reset pointer's lead. With the logic in the loop and light on the photodiodes through the sleep, that first valid row reads within 0.19 LSB (tt), 0.65 LSB (ss_cold) and 0.13 LSB (ff_hot) of a settled one.

## Conversion logic

The control and the counter are synthesisable SystemVerilog in `rtl/` (ports and operation in Conversion logic, `doc/logic.md`). A self-checking testbench runs them against a model of the column's hit timing and checks the codes and every sequencing rule. In the column benches the same RTL is compiled by Verilator and runs inside ngspice through d_cosim, and its row lines reach the column through the kit's sky130_fd_sc_hd buffers at VDDL. There the logic's codes equal the codes taken from the sensed edge times at every corner. Through the stock OpenROAD flow on sky130_fd_sc_hd the logic is 1331 cells after synthesis (465 flip-flops, mostly the registered row decoders of 128 rows) on a die of 202 x 202 um.

## Layout

![Four-pixel slice](slice.png)

The drawn slice holds four pixels, the limiter pair with its feedback device and the bitline sense stage. It is clean in Magic DRC and KLayout DRC, matches its schematic in netgen LVS, and is simulated after extraction. The pixel pitch is 12.2 x 11.2 um, set mostly by the 6.5 um photodiode and the column lines beside it.

## Open items

| Item | State |
|---|---|
| Limiter drop matching | 9.0 to 12.3 mV at the bright end against a 0.9 mV budget. The model's INL, which takes it in, is met. |
| Crossing runs | repeated for the cascode sense stage at sf_cold, fs_cold, fs_hot_low and sf_hot only (page Crossing runs) |

These are the rows of `signoff/pending`, which CI prints.
