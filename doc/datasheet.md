# dashcolumn datasheet

dashcolumn is one pulse-width-modulation readout column for a 128-row image sensor on SKY130. It converts a 200 mV photodiode swing to an 8-bit code on 0.75 to 0.85 V of analog supply, draws under 1.2 uW while it converts, and sleeps between frames at a few picoamperes. Every pixel compares its photodiode with a falling ramp in a two-transistor subthreshold comparator, and the time of the comparator's flip, counted on a 4 MHz clock, is the code. The column contains 16 pixels as transistors, the load of the other 112 rows, the limiters, the bitline sense stage with its level shifter to 1.8 V, the ramp, the bias with its power-down header, and the conversion logic in SystemVerilog.

## Block diagram

```
 VDDA --[header]-- VDDC --- bias: IREF mirrors, vrst, bp/bn, nramp, ix
                                  |
 ramp: x (12 M3 replicas) --[reset switch]-- ramp --[MIM]-- bottom --[MIM]-- vss
                                                            |  sink (never stops),
                                                            |  held at VDDL between ramps
 sel[r] --> rowsel --> ramp_r[r] --> pixel[r] x16 ---- bl ---> sense: precharge, keeper,
 rwl[r], rst[r] ------------------->   |  vdc  vsc     ^          inverter, level shifter --> hit
                                 limiter pair + feedback device (gate on bl)
                                 leak: the other 112 rows on bl, vdc, vsc, vrst and ramp

 clk, sleep, rst_n, ahead --> conversion logic --> sel, rwl, rst, pre_n, ramp_rst
                         hit --> synchroniser --> 8-bit counter --> code, code_row, valid
```

A pixel holds a pfet_01v8_lvt (M3, W=4.5 L=3) whose gate is the row's ramp line over an nfet_01v8_lvt (M4, W=0.5 L=2) whose gate is the photodiode. While the ramp is high M4 wins and the comparator output is low. As the ramp falls, the current of M3 grows exponentially and overtakes M4's, the output rises, and the read port (M5, M6) pulls the precharged bitline low. A brighter pixel has a higher photodiode voltage, so it crosses later and reads a higher code. The limiter pair caps the current of a fired comparator, and the feedback device, whose gate is the bitline, cuts it once the bitline has fallen.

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
