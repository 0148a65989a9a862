# Design notes

Each design failure met so far, with its cause and the fix. Figures come from `signoff sim` runs at the corner named, on the schematic.

## Kit photodiode stalls the transient

The first column runs stopped with "timestep too small" a few hundred nanoseconds after a pixel reset, and the pd node of a 1 MOhm-held pixel read 0.19 V low. The kit's `sky130_fd_pr__diode_pd2nw_05v5` carries a series resistance `rs_int` of 600e-12 Ohm, which ngspice turns into an internal node with a conductance near 1e11 S, and the rounding error on it leaks microamps. Every instance now sets `rs_int=0`, as the kit's own ESD wrapper of the same junction does. The pixel and leak netlists both carry it.

## Bright end out of the ramp range

With M3 at W=1 L=1.5 the full-scale pixel gave no edge at tt. M3 left weak inversion near 1 uA and needed 344 mV of ramp for the 200 mV swing, against 292 mV of ramp. M3 went to W=4.5 L=1.5 (about three times M4 in W/L), so both devices leave weak inversion together, and later to L=3 with the delay work below. The ramp span for 200 mV is now about 240 mV at tt and the code stays linear in pd.

## Dark-end delay of 1.5 us

The first delay run at tt gave 1476 ns at the dark end and a 456 ns spread. cmp rose at only about 110 mV/us (comparator gain near 20 times the ramp slope), and the bitline then needed the read port to grow from the keeper's 8 nA to the microamps that discharge 0.25 pF. Three changes brought it to 351 ns with a 75 ns spread in the whole run:

- The keeper is now pfet_01v8_lvt W=0.42 L=1 (about 1 uA at tt instead of 8 nA). The DC trip moves to a higher read-port current, and the bitline then falls within about one time constant of the port current's growth.
- The dark current I_D is 50 nA instead of 25 nA, which halves the RC lag of cmp at the dark end. The analog power at tt is still 0.58 uW.
- M4 is W=0.5 L=2. Its gate-drain kick onto pd had cancelled about a third of the ramp's drive near the crossing. M3 went to L=3 with it, to keep its W/L several times that of M4.

## Row-select kick on the photodiode

When a row is selected, ramp_r falls from VDDL to the ramp level and pulls pd down by about 16 mV through M3 and M4. The column bench first exposed to the target swing and closed the shutter at the row's slot start, so the mid and full-scale rows reached the conversion 14 and 24 mV short. The bench's shutter now closes at the ramp start, and its clamp restores the target after the kick. The bench prints the swing at the start of each conversion.

## Ramp slope over the corners

The ramp sink was mirrored from IREF through short-channel mirrors that also fed bp. bp swings from 0.28 V (ss_cold) to 0.69 V (ff_hot), so the drain-induced barrier lowering of the L=1 devices moved the sink current from 16 to 30 nA and the slope from 0.82 to 2.13 mV a count. The ramp sink now has its own long-channel PMOS pair, which holds it to 16 to 24 nA. The remaining error comes from the L=1 NMOS mirror off bn and is still listed.

## Over-range pixel crossing at ff_hot

At ff_hot the 400 mV over-range pixel gave an edge at code 244. The NMOS limiter cap (1.75 uA) sat below the PMOS one (2.5 uA), so near the end of the ramp M3 outgrew the capped M4 whatever pd was. M9 is now 140 units (3.5 uA), above M7's 100 units.

## Limiter devices as wide or short single devices

To cut the gate load on bp and bn, M7 and M9 were tried as single devices (W=56 L=0.35 and W=33 L=0.15). The kit places those sizes in other model bins, and they carried 8 times and a quarter of the intended current, so the over-range pixel crossed again at tt. The limiters are unit copies again, and bp runs two reference units at 25 nA each so that it charges the 100 M7 gates twice as fast at wake-up.

## Trip bench latching

The trip bench first took the switching point from the sensed output with the precharge off. The bitline feedback makes that a latch, and a third of the mismatch samples started in or flipped to the latched state, giving trips 80 to 400 mV off. The bench now holds the precharge on and takes the switching point where cmp crosses half the supply, which is the comparator's own switching point with its limiters.

## Bench IREF source below ground

The bench IREF first used a pfet_01v8 W=1 L=4 mirror, which cannot carry 50 nA at 0.8 V, so its gate sat below ground. It is now a pfet_01v8_lvt W=2 L=2 pair.

## Sense stage leakage

The first sense stage drew 143 nA from VDDC at ff_hot, because pfet_01v8_lvt at L=0.35 leaks about 140 nA there almost regardless of width. Every lvt PMOS that is off while idle now has L=1. The output PMOS (pfet_01v8 W=1 L=0.15) leaked 17 nA from VDDL at ff_hot and is now L=0.35.

## Wake-up of 15 us at ss_cold

Wake-up took 15 us at ss_cold (9 us at tt, 6 us at ff_hot). Every NMOS bias line started at 0 V and slewed up on its own reference current against its mirror gates: bn on 50 nA into about 1.3 pF of limiter gates, and ix on 25 nA into the x sink's 64 um2 of L=4 gate, which made ix the slowest line (12.4 us to 0.29 mV at ss_cold in the ramp block bench). bp and x followed. The bias block now kicks its lines at release. A timer (two pfet_01v8 W=0.42 L=20 in series charging a 17 um MIM square from VDDL) holds a kick signal for 1.7 to 2.0 us after sleep falls. While it is high, lvt switches pull nramp, bn and ix to VDDC and pull the PMOS lines pg and bp to ground. Each line then settles from the far side through its own diode, whose current is many times its reference at first, so no line slews on its reference current. ix also runs at 75 nA in fifteen units, to cut its time constant to about 0.5 us. Every line is within 0.29 mV by 5.7 us at ss_cold, tt and ff_hot, and the wake bench gives 3.5 us (tt), 3.5 us (ss_cold) and 3 us (ff_hot).

A first kick of 1.1 us was too short. VDDC takes about 1 us to rise at ss_cold, so bn was left 70 mV below its level and slewed up on 50 nA, and bp, which nothing pulled low, slewed down from VDDC. pfet_01v8 switches also barely conducted with 0.75 V on their gates at ss_cold, which is why the switches are lvt.

The kick draws about 6 uA through the header at ss_cold, so VDDC sits 57 mV low until it ends. VDDC is within 1 % at 2.4 us, later than the 1 us of the wake-up budget, but every line it feeds is settled by 5.7 us.

## Ramp sink through the bn mirror

The ramp sink mirrored an L=1 NMOS copy off bn whose drain sat one PMOS VSG below VDDC, so drain-induced barrier lowering moved the sink from 16 to 24 nA over the corners. IREF now enters the nramp diode itself (ten W=1 L=4 units at 5 nA each), and the ramp sink mirrors it through one long-channel pair. bn, vrst and ix are fed from a PMOS master line pg, and bp from a long copy of nramp. The DC bench of the bias block (bias_dc) puts the sink at -2.7 % of IREF at ss_cold and +0.3 % at ff_hot. The absolute sink current still moves from 23.4 to 26.8 nA, because the bench IREF source itself delivers 48.2 nA at ss_cold and 53.4 nA at ff_hot.

The PMOS mirrors off pg were first L=2. Their drains sit 0.25 to 0.55 V below VDDC, against a diode VSG of 0.20 V (ff_hot) to 0.53 V (ss_cold), and that alone moved bn by -5 % to +6 %. At L=4 it is under 3 %. The L=4 NMOS feeding pg still adds -5.5 % at ss_cold and +7 % at ff_hot, because pg swings with the PMOS VSG. So bn's unit current runs from 22.2 to 29.4 nA, against 23.8 to 26.6 nA when IREF entered bn. vrst and the x sink moved less than before (43.9 to 58.6 nA against 38.9 to 72.5 nA for vrst).

The bias_dc bench at the corners and crossings gave these currents (nA). The sink column is the ramp sink's five-unit equivalent with its drain at 0.3 V, and each other figure is one unit with its drain at its own line.

| Corner | IREF | Sink | Sink against IREF | bn unit | bp unit | vrst copy | x sink |
|---|---|---|---|---|---|---|---|
| tt | 50.4 | 24.9 | -1.3 % | 25.5 | 26.0 | 50.6 | 80.7 |
| ss_cold | 48.2 | 23.4 | -2.7 % | 22.2 | 23.3 | 43.9 | 69.5 |
| ff_hot | 53.4 | 26.8 | +0.3 % | 29.4 | 29.2 | 58.6 | 94.7 |
| ss, 70 C, 0.75 V | 50.1 | 24.8 | -0.8 % | 24.9 | 25.5 | 49.4 | 79.4 |
| ff, 0 C, 0.85 V | 51.2 | 25.3 | -1.4 % | 26.7 | 27.1 | 53.0 | 84.4 |
| sf, 0 C, 0.75 V | 48.2 | 23.8 | -1.2 % | 22.1 | 23.3 | 43.9 | 70.4 |
| sf, 70 C, 0.85 V | 50.9 | 25.6 | +0.5 % | 26.2 | 26.5 | 52.0 | 84.3 |
| fs, 0 C, 0.75 V | 50.4 | 24.5 | -2.9 % | 25.3 | 26.0 | 50.1 | 79.1 |
| fs, 70 C, 0.85 V | 54.7 | 27.1 | -1.0 % | 30.4 | 29.8 | 60.4 | 96.6 |

The sf and fs rows come from the same deck run directly in ngspice with the kit's corner files and nominal resistors and capacitors, since the configuration holds only the three corners. The old bias gave a sink of 19.7 (ss_cold), 24.4 (tt) and 30.1 nA (ff_hot) in the same bench.

## Currents from a transient with trapezoidal ringing

The first bias_dc run read 38 nA from a branch that carried 50 nA. The bench took each current at one time point of a transient, and the trapezoidal integration left the current through every measuring source ringing between steps. The bench now averages each current over 4 us.

## Wake bench reference levels

The wake bench took its reference x and vrst from an operating point of the idle column, which is not the running column that its codes are judged against. At ff_hot that x was 16.5 mV away while the code was within 1 LSB. The bench now takes both from the running column at the ramp start of the reference conversion. At ss_cold the running column's x then sits 1.2 mV below the woken column's at 10 us, which is the x replica's recovery from the previous ramp reset within the 8-count hold.
## Slice layout

The slice is drawn by `layout/slice.tcl` in Magic (`make layout`), with every device size a named constant at the top of the script. The pixel pitch is 12.2 um by 11.2 um. The photodiode (6.5 um square, 42.25 um² and 26 um of perimeter) and M3 share one n-well at vdd, and the NMOS devices sit in a band below them. Bitline, vdc, vsc, vrst, vdd and vss run through every pixel on metal2, and ramp, rst and rwl cross it on metal3. Every pixel is placed unmirrored, so M3 and M4 have the same orientation in all four. The limiter units are rows of six fingers with a dummy finger at each end, tied to the row's source net, and the limiter is 120 um tall at the column pitch. The sense stage sits at the foot of the bitline. The slice is 12.2 um by 180.9 um.

| Cell | Size (um) |
|---|---|
| pixel | 12.2 x 11.2 |
| limiter (M7, M8, M9) | 12.2 x 120.5 |
| sense | 12.2 x 15.6 |
| slice (sense, limiter, four pixels) | 12.2 x 180.9 |

## Layout script slips caught by DRC

Tcl divides integers as integers, so with the unit length written as `1` the dummy gate contacts and the gate pads landed on the gate edge (`$l / 2` was 0). Every half in the script is now `/ 2.0`. A p-tap placed 0.21 um from the read port's n-diffusion broke Magic's 0.27 um diffusion spacing, so the tap moved beside the M6 source.

## Extracted photodiode stalls the transient

The first column run on the extracted pixel stopped with "timestep too small" 170 ns into the run, and the first slice run at 132 us. Magic's extraction drops the `rs_int=0` that the pixel netlist sets on `sky130_fd_pr__diode_pd2nw_05v5` (see the first note above). `make layout` now extracts the pixel and the slice, restores the parameter on a copy with `layout/extracted.py`, and both configurations simulate that copy through their `extracted` key. No device or capacitance changes.

## Photocurrent of the slice bench

The slice bench first sized each photocurrent for 32 fF on the photodiode, and the swings at the ramp start came out at 77 % of the target on the extracted slice at tt (154 mV for 200 mV). The drawn photodiode node carries about 40 fF, and the bench now uses that.

## Bench ramp slope after the ramp rework

After the merge with M3 at W=1.5 L=1 and the floating ramp, the slice bench gave no full-scale edge at any corner. Its ramp fell at the 1.14 mV a count of the old ramp block, while the reworked column ramp falls from x (0.51 V) to 0.13 V over 256 counts at tt, about 1.5 mV a count. The bench ramp now falls at 1.5 mV a count at every corner, so it does not follow the column's slope over the corners.

## Slice delay on the extracted slice

The first slice runs, with M3 at W=4.5 L=3, gave 762 ns at the dark end at tt. With M3 at W=1.5 L=1 the whole slice configuration gives the figures below. The dark end sets the maximum at every corner, and the row is open at tt and ss_cold.

| Corner | Dark | 50 mV | 100 mV | 150 mV | 200 mV | Maximum | Spread |
|---|---|---|---|---|---|---|---|
| tt | 512 | 427 | 368 | 355 | 397 | 512 | 157 |
| ss_cold | 791 | 635 | 589 | 605 | 650 | 791 | 203 |
| ff_hot | 408 | 384 | 361 | 306 | 321 | 408 | 102 |

Delays are in ns, from the DC trip level of the same extracted netlist to the hit edge. The cause is not isolated yet. The extracted cmp node of the first drawing carried 2.3 fF of wiring against the 0.5 fF estimate, which slows the comparator's rise near the dark end, and the slice bench differs from the column bench in its ramp source (a 10 kOhm source into 0.35 pF at a fixed slope) and in its bitline load.

## No full-scale crossing at ss_cold

With M3 at W=4.5 L=3 and the ramp discharged on its top plate, ss_cold put x at 0.28 V and the ramp's end at 0.04 V, while the full-scale pixel needed the ramp at -0.02 V. The sink cannot pull a node below ground. A study of M3 with the DC transfer bench (x, and the switching level at 0 and 200 mV) gave the bright-end level at ss_cold and the nonlinearity in LSB:

| M3 W/L (um) | bright level, ss_cold | x, ff_hot | nonlinearity, ss_cold / ff_hot (end-point) |
|---|---|---|---|
| 4.5/3 | -0.020 V | 0.648 V | 2.5 / 0.5 |
| 4.5/2 | 0.017 V | 0.674 V | 2.1 / 1.4 |
| 1.5/1 | 0.010 V | 0.692 V | 2.4 / 1.0 |
| 2.5/1 | 0.039 V | 0.701 V | 2.6 / 2.5 |
| 4.5/1 | 0.061 V | 0.702 V | 1.9 / 0.9, with 3.1 at tt |

No length buys more than 80 mV at the slow end, and the short devices lose linearity or gain. The ramp now floats on the top plate of a coupling MIM, and an integrating MIM and the sink sit on the bottom plate, which is held at VDDL during the hold. The top plate follows the bottom plate down with CC/(CC + Cramp), about 0.9, and can go below ground. At ss_cold it now ends near -0.09 V. M3 stayed W=4.5 L=3.

## x pulled down at the start of the hold

The first floating ramp closed its reset switch together with the bottom-plate hold. The top plate still sat at the last ramp's end (near 0 V) and pulled x down to 0.11 V, and the replica then overshot, so the next ramp started 40 mV high and the dark code rose to 77 at ss_cold. The reset switch now closes through a slow gate (a pfet_01v8 W=0.42 L=20 pull-up on an nfet MOS capacitor), about 100 ns after the bottom plate is back.

## VDDC sag while the bottom plate recharges

The bottom plate first went back to VDDC. The header is in weak inversion at ss_cold, so VDDC sagged while some 1.3 pC went back onto the plate, and x with it. The plate now returns to VDDL. Its level needs no accuracy, because the ramp is set to x while the plate is held.

## Offset of the ramp start

The selected row's ramp_r falls from VDDL to the ramp level at the start of the hold, and about 0.2 pC of M3's gate charge lands on the ramp and x. The x replica works it off through its 80 nA sink with a time constant of about 1.5 us, so the ramp starts 15 mV (ff_hot) to 28 mV (ss_cold) above the settled x. The offset is the same in every row and after wake-up, so it costs codes at the dark end and nothing else. The column bench prints it as ramp_offset_mv. The jump of the ramp at its release (ramp_step_mv) is under 1.2 mV.

## Latch in the DC benches

The bitline feedback makes the slice bistable in DC: once M8 is off, cmp stays high at any ramp level. The DC transfer bench took its trips from the sensed output at first and got levels 10 mV out at random, because the solver needed gmin stepping at many points under the kit's compatibility mode and landed on the latched branch. The transfer bench holds the precharge on and takes the comparator's level at half supply. The delay benches keep the sensed output as the specification's crossing, and each of their DC sweeps now starts after a reset: a sweep that began from the previous sweep's latched end gave a trip 9 mV high and a delay of 1.9 us at ss_cold.

## Bright-end delay at ss_cold

At ss_cold the full-scale pixel's crossing current came within a few per cent of the 2.5 uA PMOS limiter cap, vdc sagged and the bright-end delay reached 700 ns. M7 now has 140 units (3.5 uA) and M9 200 (5 uA). M6 went to L=0.15, which doubles the read-port current at the 0.6 V that cmp reaches at ss_cold and halves its gate load on cmp.

## Extracted limiter too slow to simulate

Magic extracts the limiter's unit arrays and their dummies as some 460 separate transistors, and the column transient went from 16 s to about 3 minutes. make layout now writes the copy that the benches simulate (layout/extracted.py): parallel devices with the same terminals, model and size become one instance with m, and every parasitic capacitor stays. The column transient takes 25 s again.

## Bench IREF source

The bench IREF source was an L=2 PMOS mirror, and its current moved from 48 to 54 nA as the iref node moved with the corner. It is now L=8.

## Plain bench photocurrents

The column and delay benches drove each photodiode through a behavioural current that followed v(pd) and clamped it at the target swing, which also hid the row-select kick. They now use constant currents from 1 us after the row's reset to its ramp start, sized on 37 fF of photodiode node. The swing is what the corner gives: 187 mV (ss_cold) to 208 mV (ff_hot) for the 200 mV row on the extracted pixel, and the column bench prints it beside each code.

## Read port against the keeper at fs

The crossing runs (Crossing runs, Failures) gave no edge at all at fs_cold and fs_hot_low: every code read 255 although cmp rose to VDDC. The drawn M6 (nfet_01v8_lvt W=0.42 L=0.15) carries only 0.79 uA at fs_cold with cmp at VDDC and the bitline 100 mV down, against 0.86 uA from the keeper, so the bitline stops at 0.66 V. At fs_hot_low the port starts ahead, but the bitline settles at 0.56 V, above the sense trip of 0.25 V. The same device at L=0.3 carries 3.56 uA at fs_cold, and the sense block bench's stand-in port uses L=0.3, which is why that bench passes. M6 is back at L=0.3 (next note), and the crossing runs were repeated with it (Crossing runs). The sense block bench's stand-in port is the drawn M6 again.

## Read port at L=0.15

M6 went to L=0.15 to lower the cmp level at which the port beats the keeper at ss_cold. The crossing runs then showed no edge at all at fs_cold and fs at 70 C and 0.75 V: the kit's NMOS threshold rises at the shortest length, and at fs the port carried 0.79 uA against the keeper's 0.86 uA, where an L=0.3 port carries 3.6 uA. On the extracted column the L=0.15 port was also slower at ss_cold (1.44 us against 0.88 us). M6 is back at W=0.42 L=0.3.

## Coupling from cmp onto the photodiode

The first drawn pixel ran the pd wire on local interconnect under the cmp metal1 run, and contacted M4's gate along its whole length beside the drain. Magic found 0.185 fF between cmp and pd. As cmp rises, that coupling lifts the floating photodiode and works against the comparator. A 0.185 fF capacitor added to the schematic pixel alone moved the tt dark-end delay from 323 to 452 ns. pd now reaches M4's gate on poly at the source end, M4's drain carries local interconnect only and cmp steps off to the left of it, and M6 is contacted under M4's drain. The coupling is 0.107 fF, and the tt dark-end delay fell by 36 ns. What is left comes from several edges of 0.02 to 0.03 fF each, and a vss shield under the crossing took off only 0.012 fF while adding 0.06 fF to cmp. A poly contact must also stay 0.235 um from p-diffusion (licon.9 with psdm.5a), so M6's gate contact sits 0.33 um above the read-port diffusion, clear of the substrate tap.

## Running column against a woken one

With six copies of M3 on an 80 nA sink, x settled with a time constant of about 1.5 us in the 2 us hold, and about a third of each row's select kick was still on the ramp node when the next row began. The residue added up from row to row. The wake bench's running column started its ramps 25 mV above a freshly woken one at ss_cold, so no wake time up to 30 us came within 1 LSB. x then got 24 copies of M3 on about 320 nA, which cut the running column's ramp start to 4 to 7 mV above the settled x, but the woken column's first ramp was still 2 to 4 mV lower at every corner, 1.6 to 3 codes. The rest of the kick came from the selected row's ramp_r, which fell from VDDL to the ramp start and dumped about 0.2 pC of M3 gate charge onto the ramp and x. An idle ramp_r now sits at VDDC, which cuts that swing to 0.3 to 0.55 V, and the wake bench gives 6 to 7 us at the three corners with x within 1.5 mV of the running column. With M3 at L=3 an idle comparator then conducts about 1 nA at tt, and the analog power at tt rose from 0.66 to 0.77 uW.

## Delay on the extracted pixel

On the schematic pixel the delay was 364 ns at tt and under 500 ns at ss_cold. On the extracted pixel the dark end takes 664 ns at tt, 883 ns at ss_cold and 577 ns at ff_hot. These runs were tried, each with the delay bench at the corners named:

| Change | tt (ns) | ss_cold (ns) | Kept |
|---|---|---|---|
| drawn pixel, first layout, M6 L=0.15 | 623 | 1436 | no |
| M6 back to L=0.3 | 700 | 892 | yes |
| pixel redrawn, cmp-pd coupling 0.185 to 0.107 fF | -36 | no change | yes |
| dark current 100 nA, limiters 200 and 280 units | 583 | 686 | no, the span fell to 129 codes |
| photodiode node 80 fF larger (bench capacitor) | 584 | 768 | no, a study only |
| keeper 2.5 times weaker (pfet_01v8, or lvt at L=4) | | 1010 to 1512 | no |
| keeper twice as strong | | dark pixel gives no edge | no |

The capacitor study puts the photodiode kick at about 190 ns of the ss_cold figure and the comparator's own lag at about 700 ns. That lag scales as the square root of the cmp swing and capacitance over the dark current and the ramp slope, so halving it needs about four times the dark current, with the limiter caps, the span and the power going with it.

Two changes to the measurement came out of these runs. The DC sweep still lands on the latched branch at some points above the trip, so the trip is now hit's last rise in the sweep, below which only the latched branch exists. And the photodiode level for the DC sweep is now taken 100 ns before the crossing that a first pass finds, rather than a microsecond before the edge, which is closer to the crossing that the specification names. The bench prints the first pass's maximum beside the row's figure.

With the idle ramp_r at VDDC (see Running column against a woken one) and the twelve x replicas, the whole run gives 596 ns (tt), 4086 ns (ss_cold) and 474 ns (ff_hot). At ss_cold the 150 and 200 mV codes now take 2.7 and 4.1 us, where they took about 0.6 us with the idle ramp_r at VDDL. In those conversions cmp rises from 0.1 to 0.5 V over some 4 us while the floating photodiode rises by 4 mV with it, so the comparator works against its own kick for microseconds. The wake row, which the idle level closes, was kept. The cause was found later in the idle pull-up itself (see Idle ramp_r left below ground).

## Ramp window at the fast-PMOS crossings

The repeated crossing runs gave no full-scale edge at fs_cold, fs at 70 C and 0.75 V, and ff at 70 C with the MIM high. At fs the 200 mV swing takes some 215 codes, where it takes 160 at the CI corners, and the dark code of 50 to 63 left too little ramp. The x replica carried a third of the dark current in each of 24 copies, and the read port's own margin added to that, so the dark crossing came 60 to 75 mV after the ramp start. The replica is now 12 copies at about half the dark current on the same 320 nA, the dark code is 25 to 35, and the full-scale codes at those crossings are 239 to 254. The dark margin row keeps every sample positive, with 22.6 mV as the least of 30 at tt.

## Idle ramp_r left below ground at ss_cold

The wake-up run with the logic in the loop read 161, 203 and 255 at ss_cold for three rows under the same light. The idle pull-up of the row select was a pfet_01v8 with its well at VDDL, so a deselected row saw only VDDC (0.75 V) of gate drive against a threshold that the 1.1 V of body bias had raised, and the ramp_r of a row read to the end of its ramp stayed at -0.14 V. That row's M3 stayed on, its comparator drew the limiter current through the next rows, vdc sagged by 90 mV, and later conversions came later and later. The column bench hid most of it because its rows have no light after their ramp starts. The pull-up is now a pfet_01v8_lvt with its well at VDDC. The three rows then read 161, 163 and 163. The same fault was the cause of the slow bright end at ss_cold (see Delay on the extracted pixel): the delay bench's 150 and 200 mV codes ran against the limiter current of the rows read before them. With the fix the ss_cold delay is 816 ns (was 4086 ns), its spread 318 ns (was 3488 ns), and the analog power at tt 0.71 uW (was 0.78 uW), each from one delay or power bench run at that corner.

## First row after a wake-up

With the pull-up fixed, the wake-up run with the logic reads 161, 163 and 163 at ss_cold (first row 1.9 LSB below the third), 158, 160 and 160 at tt (1.2 LSB) and 171, 172 and 172 at ff_hot (1.4 LSB). The reset levels of the three rows agree to 10 uV, but the first row integrates 93.9 mV by its ramp start where the next two integrate 95.2 mV. The difference is crosstalk through the shared vsc node. When a read row fires, the feedback device lets vsc rise by some 0.26 V, and every exposing photodiode follows it up through its M4 gate by about 28 mV, then down again when the next precharge pulls vsc back. The two kicks differ by 1 to 2 mV because M4's gate capacitance changes with its bias, so a row's swing depends on how many read rows fired during its exposure. The first row after a long sleep in light exposes during a slot whose read row is saturated and never fires, so it misses one net kick. Selecting the rows before row 0 in the slots of the reset pointer alone, so that the ramp saw the same select history, did not help (2.6 LSB) and was dropped. The wake_logic row stays open with this cause.

With the cascode sense stage and M3 at W=1.5 L=1 the wake-up run with the logic gives 0.19 LSB (tt), 0.65 LSB (ss_cold) and 0.13 LSB (ff_hot) in the whole run of commit b4b92cc, and the row is met. We have not measured the vsc kick again, so which of the two changes closed it is not known. With every reset in the hold, the row-select well change and the 62.5 nA dark current it gives 0.57 LSB (tt), 0.40 LSB (ss_cold) and 0.13 LSB (ff_hot) in the whole run of commit 77eff31. The bench now saves the ramp: the first row's ramp starts 0.10 to 0.13 mV below the settled row's at the three corners. A run at ff_hot on commit 4db49cd, with vrst saved, found the three rows' reset levels 0.45 mV apart after resetting photodiodes that light had left at 0.73 to 0.89 V, so a 6-count reset leaves a trace of the level it starts from. The crosstalk bench, whose rows are reset from lower levels, sees 0.1 mV of it.

## Logic flow

The first final timing script stopped at `report_worst_slack -corner slow` with STA-0562. The OpenSTA inside this OpenROAD build has replaced corners with scenes, so report_worst_slack takes no corner and report_checks takes `-scenes`. `worst_slack -max -corner NAME` still works, and `flow/final.tcl` uses it.

At a core utilisation of 60 % and a placement density of 0.75 (a die of 165 um a side) the detailed router was still at 61 violations in its sixth stubborn-tiles pass when we stopped it. At 40 % it ends with none after five passes, and 30 %, or 40 % at a placement density of 0.45, took as long. About 3 of the flow's 9 minutes go to pin access, which the global and detailed routing steps each run in full for 90 s on two threads.

With a 0.2 ns clock uncertainty on hold too, the routed logic kept only 0.06 ns of hold slack at the fast corner. Hold compares an edge with itself, so the SDC now sets 0.05 ns for hold and keeps 0.2 ns for setup, and the final hold slack is 0.107 ns against the flow's 0.1 ns repair margin.

## Deselected ramp lines stay low

The model bench found that the bright-end delay at ss_cold depends on which rows were read before. A deselected row's ramp_r should return to VDDC through the row select's pull-up, a pfet_01v8 W=0.42 L=0.5 with its gate on sel and its body at VDDL. With only VDDC on its gate and its body 1.1 V above its source, it hardly conducts. In the column bench at ss_cold, ramp_r4 sat at -0.095 V after its slot and was still at +0.025 V 180 us later, and at tt the line took about 30 us to return. Until it does, that row's M3 is fully on and its comparator draws current through the limiters. With more such rows behind it, vdc sat 11 to 14 mV lower in the model's delay runs than in the column bench, and the selected comparator was slower. The model's delay runs read five rows in a row and reach 7.3 us at a 210 mV swing at ss_cold, against 4.3 us for the column bench's 184 mV row, and the model's INL there is 6.2 LSB. This is very likely the change with the idle level that the note on the delay of the extracted pixel could not isolate.

A study with the pull-up as pfet_01v8_lvt W=0.42 L=0.35 in its own n-well at VDDC, run on a copy of the model bench's netlist, brought deselected lines back within 0.5 us at ss_cold and flattened the ss_cold delays of the model's runs to 2.8 to 3.4 us. The model then gave 1.02 LSB of INL and 2 LSB of disagreement at ss_cold, and 0.97 LSB and 1 LSB at tt. The wake-up run with the logic found the same fault, and the fix went in as described in Idle ramp_r left below ground.

## Second DC solution in the model's transfer

The model bench first tied the photodiode to vrst through a controlled source, as the transfer bench does, and held the read port off. The sweep at tt then landed at every other point on a solution with vrst at -0.53 V. The source holds pd above vrst, and the reset device conducts once vrst is below ground, so the pair forms a loop that the solver can settle in. The model's transfer now sets pd absolutely from the vrst of the operating point.

## Latched start of a transfer sweep

With the read port on, as the transfer bench has it, the model's coarse sweep at ss_cold and ff_hot started on the latched branch and found switching levels 130 mV away from the real ones. The model's transfer holds the read port off, and what the read port adds goes into the delay.

## Held ramp sags with the pixel current

At ss_cold the held ramp moved by 7 mV between the dark and the brightest transfer steps, because the selected pixel's current flows through the header, and the narrow sweep windows missed the switching level. Each window is now placed against the held level at the last switching point.

## Spread copies through the header

The 128 comparator copies of the spread deck all conduct at once, and drawn through the header they pulled VDDC down by tens of millivolts. At ss_cold no copy switched inside the sweep, and at tt the sigma read 5.39 mV instead of 5.73 mV. The copies now draw from VDDA.

## Ramp start after a crossing

A ramp that follows a row without a crossing starts 1.6 to 1.8 mV lower at tt than the column bench's ramps, which each follow a crossing. The ramp run now reads a mid-scale row before the ramp it records. Across the column bench at ss_cold the ramp start still moves by 0.6 to 1.4 mV with the code of the row before, up to one code.

## Ramp start after the hold

The ramp was thought to remember the previous row (Ramp start after a crossing). A twelve-slot column deck, run at each CI corner on commit f119e82 with the drawn pixel and limiter and held photodiodes, put the ramps after a crossing row, a never-firing row and an empty slot within 0.12 mV of each other. What did depend on history was the start level. The floating top plate came back from each ramp 4 to 8.5 mV above x, which the replica works off with a time constant of 0.65 to 1 us in the 2 us hold. A running column so started 0.44 to 1.6 mV above the settled x, and the first ramp after a long hold up to 1.3 mV lower, which set the wake-up time at ss_cold.

Most of that charge leaked onto the floating ramp during the ramp through the pass PMOS of the 128 idle row selects, whose wells sat at VDDL (11.6 fC a slot at tt, 23.7 fC at ss_cold). Half or more of it is the 1 pS that ngspice puts across every reverse-biased junction, and the rest is the kit model's gate-induced leakage. The pass PMOS now sits in the VDDC well of the pull-up, in the row selects and in the leak block. The plate then comes back 1.5 to 3.2 mV high, the ramp sits 0.13 mV (ff_hot), 0.33 mV (tt) and 0.61 mV (ss_cold) above x 1 us after its start, and the first ramp after a long hold is 0.09 to 0.40 mV low. The hold budget of 0.25 LSB is so met at tt and ff_hot and still missed at ss_cold (0.46 LSB). The remainder comes mostly from the row lines at the change of row. The ramp also falls 1 to 2 % faster, so the spans dropped by 2 to 3 codes.

Tried at ss_cold on the same deck, against 1.59 mV of start above x before the change: a sharper reset-switch edge (1.31 mV, and the switch then closes before the bottom plate is back), the x replica doubled to about 550 nA (0.22 mV, but x then follows VDDC's own history and it costs 0.22 uW), the x sink switched on in the hold alone at twice the current (each turn-on kicked ix by 28 mV and left the start 0.96 mV low), and the well change with the sharper edge (0.50 mV). None was kept.

## KLU in the transients

KLU halves the time of the wide spread deck with the same result to 0.4 uV, but the column transient under KLU had not passed 0.5 us of simulated time after ten minutes. Only the spread deck uses it.

## Light through the conversion

The pixel has no shutter, so light keeps charging the photodiode through the 64 us ramp of its read slot. The column, delay, slice and model benches used to end each photocurrent at its row's ramp start. They now keep it on to the end of the read slot at the rate that the row's swing gives over a lead of 16 slots (swing / (16 x 66 us)). A bench can't run 16 slots of exposure, so each row still reaches its swing at the ramp start from a larger current (a compressed early exposure). We chose 16 because the 200 mV pixel then gains about 9 mV by its crossing near code 190, and it still crosses inside the ramp at every CI corner. With a lead of 1 it would never cross.

Every bench now prints pd at the ramp start and at the crossing beside each code. The column bench reads the crossing a microsecond before the sensed edge, and the delay and slice benches 100 ns before the DC crossing. Between the two the photodiode rises by the light and by the comparator's own kick through M4, which starts before the crossing (5 mV for the dark row, 20 mV for the 200 mV row at tt).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Column codes, dark / mid / full | 19 / 102 / 187 | 23 / 109 / 189 | 22 / 110 / 196 |
| Column span (codes) | 168 | 166 | 174 |
| Column full-scale pd, ramp start / crossing (V) | 0.623 / 0.643 | 0.657 / 0.672 | 0.587 / 0.615 |
| Delay, largest / spread (ns) | 599 / 257 | 816 / 281 | 477 / 180 |
| Slice delay, largest / spread (ns) | 671 / 368 | 900 / 366 | 490 / 222 |
| Model INL (LSB) | 1.08 | 1.54 | 1.35 |
| Model against transistors (LSB) | 1 | 2 | 0 |

The model reads its delay runs and its comparison rows at the crossing, the first instant at which the ramp passes the switching level of the photodiode as it stands then, and its INL is against that pd. Read at the ramp start, the light's rise would count as delay, and the delay runs would read 2.6 to 6.8 us at tt. With the light off the model's INL was 0.89, 0.97 and 0.70 LSB. The delay across the codes now bows by about 2.5 counts between the middle and the ends of the swing (ss_cold), and we have not yet worked out how much of the rise comes from that bow and how much from the light itself.

## Slice bench ramp from the ramp block

The slice bench's ramp fell at a fixed 1.5 mV a count from the start level of a replica in the bench. It now runs the column's bias and ramp blocks first, with the leak block, sixteen row selects and an M3 gate on the ramp line, and drives each row's ramp line along the least-squares line of the second ramp. The line starts at 0.438 V (tt), 0.256 V (ss_cold) and 0.648 V (ff_hot), and falls at 1.445, 1.317 and 1.573 mV a count. The column's own ramp in the delay bench starts at 0.4385 V and falls at 1.444 mV a count at tt, so the two benches now share the ramp.

The slice bench also held its idle ramp lines at VDDL, where the column's row select pulls them to VDDC. The 1.4 V select step then pulled the dark photodiode 6 mV below the column's by the ramp start, and the dark pixel read code 16 against the column's 24. With the idle lines at the supply the dark code is 23 and the dark pd at the ramp start agrees with the column's to 1 mV.

The delay figures still differ. At tt the slice is 72 ns slower at the dark end (671 against 599 ns) and 69 ns faster at full scale (303 against 372 ns). The likely causes are what the slice bench leaves out or adds. The other 12 transistor rows and the 112 leakage rows load bl, vdc and vsc as bare capacitors in the slice bench, while in the column their idle comparators conduct and the limiters carry them. The slice's bias lines come from a bench copy of the mirrors on VDDA, not from the bias block behind the header. The ramp reaches the pixel through 10 kOhm and 0.35 pF instead of through the row select, and it is straight where the column's bows by up to 3.5 mV. The slice wiring is extracted in the slice bench and schematic in the column. We have not yet separated these causes.

## Bitline against the keeper

With the light on through the conversion the delay bench still gave 599 ns (tt) and 816 ns (ss_cold) at the dark end. At the crossing cmp had already risen to 0.53 V, and almost all of the delay was the bitline falling some 0.45 V to the sense inverter's trip at the small margin of read-port current over a keeper that stayed fully on until the inverter flipped. A trip close to VDDC would have cut that drop, but a PMOS-input stage trips anywhere from 10 to 370 mV below VDDC over the corners, because lvt PMOS thresholds move that much. The sense stage is now a current comparator. An NMOS cascode with its gate at VDDC holds the bitline one VGS below the supply and carries a standing current of about 100 nA from a bn-biased sink. A load of 12 bp units (about 300 nA) on the small node s above the cascode sets the trip: once the read port carries about 200 nA, s falls, the inverter flips and the load is switched off. The bitline then moves only by n*vT*ln(3) to the trip, and the decisive charge goes onto the few femtofarads of s. The limiter's feedback device M8 now takes its gate from the sense stage's fb, which falls once the pixel has fired, because the bitline no longer swings far enough to turn it off.

## Comparator output lag

With the current-comparing sense stage the dark end still took 559 ns at tt (whole delay bench, one corner). The remaining lag is the comparator's own: cmp follows its DC level through its capacitance over the output conductance of M3 and M4, which at the 50 nA dark current is some 200 ns, and the floating photodiode's kick through M4 adds to it. M3 went from W=4.5 L=3 to W=1.5 L=1, the same W/L at the 1.5 um^2 floor of the plan's sigma budget. Its junction and overlap were a third of cmp. The x replica and the leak block follow M3. The price is matching. In the whole run of commit b4b92cc the switching-point sigma is 10.0 mV at tt (it was 5.1 mV), and the least dark margin of 30 samples fell to 11.6 mV (tt), 18.0 mV (ss_cold) and 5.6 mV (ff_hot) from 22.6, 29.6 and 26.2 mV, so a large array will hold some dark pixels that cross before the ramp starts.

## Sense trip current against ss_cold

The read port reaches a given current at a higher cmp at ss_cold (0.57 V for 200 nA at L=0.3) and cmp rises slowly as it nears VDDC, so a high trip current slows the bright codes at ss_cold, while a low trip current and a small standing current slow the dark end everywhere. A standing current larger than about 100 nA also lowers the bitline far enough at ss_cold to starve the read port. These were tried, each with the delay bench at the corners named (ns, largest delay and spread; the slice bench's largest delay where it ran):

| Sense and pixel | tt | ss_cold | ff_hot |
|---|---|---|---|
| keeper, M3 4.5/3 (light on) | 599 / 257 | 816 / 281 | 477 / 180 |
| cascode, 50 nA standing, 250 nA trip, M3 4.5/3 | 559 / 366 | | |
| same, M3 2.25/1.5 | 377 / 195 | 708 / 391 (model INL 3.35 LSB) | 381 / 213 |
| 50 nA standing, 100 nA trip | | 577 / 138 | |
| 50 nA standing, 250 nA trip, M3 3/2 | 443 / 270 | 859 / 509 | |
| 150 nA standing, 150 nA trip | 448 / 184 | 579 / 113 | |
| 100 nA standing, 200 nA trip | 388 / 200, slice 399 | 489 / 104, slice 504, model INL 2.36 LSB | 365 / 150, slice 354 |
| 200 nA standing, 200 nA trip | 441 / 190 | 637 / 104 | |
| 100 nA standing, 200 nA trip, cascode W=3 | | 576 / 162, slice 542 | |
| 100 nA standing, 200 nA trip, M6 L=0.5 | | 464 / 113, slice 530, model INL 1.71 LSB | |
| same, M3 1.5/1 (kept) | | 477 / 88, slice 458, model INL 1.64 LSB | |
| same, M4 W=0.42 L=2.4 | | 491 / 132, slice 633 | |

M6 went to L=0.5, where the kit's NMOS threshold is lower than at L=0.3: the port reaches 200 nA 23 mV lower on cmp at ss_cold. The slice runs from the M6 change on carry the bitline load of the drawn pixel (next note), which made them some 25 ns slower.

## Bitline wire of the leak block

The leak block estimated 1.5 fF of wire a row on every column line. The drawn pixel puts 2.03 fF on the bitline (0.89 fF of it to the vsc line beside it), 2.85 fF on vdc, 2.57 fF on vsc and 3.61 fF on vrst, and the leak block now carries those figures for its 112 rows. The slice bench's column load follows it on the bitline. The heavier vrst and vsc lines left the wake-up at tt unchanged at 6.5 us (wake bench, one run each way).

## DC trip on a latched column

The DC sweeps that find the trip level started from a reset and stepped the ramp down, taking hit's last rise. With the new sense stage the latched state (fb low, M8 off, vsc floating up, cmp at VDDC) is a DC solution at every ramp level, and the solver landed on it from the first point of a sweep even with a nodeset, so one trip in five came out 5 mV high and its delay read 1.3 us. The trip is now bisected over separate operating points. A first deck writes each record's whole operating point with the precharge on (ngspice's wrnodev), where the column has one state only, and each operating point of the search starts from that state as a nodeset, with the precharge off. A level above the trip then lands unlatched and one below it latched, and the bisection ends within 3 uV.

## Edge times on the solver's step

The wake bench failed at ss_cold after the sense-stage rework with a woken code exactly 1.0000 count below the running column's, where the ramp's start levels differed by only 1.2 mV. The fractional codes came in fifths of a count: the sensed edge starts where the solver's step lands, and the transients ran with a 50 ns step limit, so every edge time sat on a 50 ns grid. The wake, delay and slice delay benches now hold the step to 10 ns. The wake-up at ss_cold then reads 9.5 us, and the ss_cold delay 489.5 ns where the 50 ns grid gave 477.4 ns (one run of each bench at ss_cold).

## Spread window of the model

The model's spread deck sweeps each of 128 comparator copies over 30 mV either side of mid-scale. With M3 at W=1.5 L=1 the switching-point sigma over the copies is 8.5 to 8.8 mV, so a copy beyond 3.4 sigma left the window, and with the planted bias fault at ff_hot one copy did and the model stopped. The window is now 60 mV either side.

## Resets across the ramp start

The reset pointer held its row's rst high for the first 32 counts of the slot, so every reset ran 24 counts into the ramp of the row being read. A dark read pixel fires within those counts (code 15 to 22), and a fired pixel lifts vsc by up to 0.7 V until its row is deselected. Every floating photodiode follows vsc up through its M4 gate and down again at the next hold, so a whole rise-and-fall pair cancels. The photodiode held by its reset saw only the fall, and started its exposure a few millivolts low. With the logic in the loop at tt, a mid-scale row read right after a dark row read 114 where the same row after a full-scale row read 122 (crosstalk bench on a copy of the tree with the 32-count reset, 8.2 LSB).

The reset now runs from count 1 to count 7 of the slot, inside the hold. The last read row is deselected at count 0 and vsc is back within 2 mV of its idle level by count 2 (ff_hot), so every exposing photodiode sees both edges of every fired row. The crosstalk bench gave 0.54 LSB (tt), 0.40 LSB (ss_cold) and 0.18 LSB (ff_hot) when the change was made, and 0.52, 0.66 and 0.77 LSB in the whole run of commit 77eff31, after the row-select well change and the 62.5 nA dark current. The wake-up wait now ends at the first rst rather than at the slot start, so the first ramp starts one count earlier, 35 to 36 counts after the release. The bench-driven resets of the column, power, delay, slice and model benches follow the same window.

The planted fault reset_past_ramp_start sets the reset back to 32 counts, and the crosstalk row catches it.

## Slice delay at ss_cold after the reset move

With every reset inside the hold, the drawn slice alone read 513.5 ns at the ss_cold dark end (first whole run of commit 58c3a8b), where it had read 355 to 419 ns. In the old timing the next row's reset ended at count 32 of the slot, and its falling rst edge landed within 150 ns of the dark pixel's edge (code 24 to 25). That edge sped the dark conversion, and the column bench, whose dark pixel crosses near code 27, never saw it. The same slice on its schematic reads 327 ns, so the rest is the slice's own wiring (bl carries 9.2 fF to vsc and 8.3 fF to fb). These were tried at ss_cold on the slice alone:

| Change | Slice dark end (ns) | Column delay bench, dark / full scale (ns) |
|---|---|---|
| none | 513.5 | 462 / 481 |
| slice supplied at the ramp block's VDDC, 3 mV below VDDA | 527.9 | |
| slice ramp lines following the recorded ramp instead of its straight line | 507.2 | |
| dark current 62.5 nA (vrst from five pg units) | 495.7 | 448 / 494.5 |
| dark current 62.5 nA and the x sink at 400 nA (kept) | 488.4 | 446.5 / 496.4 |

The dark current alone moved every code up by some 8 codes and slowed the full-scale end, where the larger current comes closer to the PMOS limiter's cap. With the x sink raised in proportion the code window stays where it was. The cost is about 0.08 uW of standing current at tt. The margin at the ss_cold full-scale end of the column is small, and the read port's trip level, the lever the plan names for it, needs a redraw of the sense cell or the pixel.

## Kick before the ramp start

The INL row read the model's code against pd at the crossing. That pd already holds the comparator's kick on its own photodiode, so how the kick grew across the swing dropped out of the row. The photodiode voltage of the INL row is the one the exposure leaves when the conversion starts, and the kick comes from the converter, so the row now reads c against pd at the ramp start with the kick in the transfer. Read that way the column missed the row. The model bench alone gave 2.23 LSB (tt), 1.77 LSB (ss_cold) and 2.26 LSB (ff_hot) on commit c559321, with delay runs added at 20 and 40 mV. One drawn pixel converted at eleven levels with the logic in the loop (pd INL bench on commit 26aa153) gave 2.64, 2.23 and 2.08 LSB, the code bowing above its end-point line by up to 2.6 codes near 50 mV of swing.

The kick counted from the ramp start grew from 4.6 mV for a dark pixel to 9.3 mV at 50 mV of swing and 12.7 mV at 192 mV (tt, pd INL bench). On an M4 alone, with its gate floating on 37 fF and its drain taken from 0 to 0.5 V, the kick grows almost in proportion to the gate voltage (6.9 mV at 0.447 V, 12.3 mV at 0.65 V, tt). The bend came from the hold. The read row was selected at the slot start, so its ramp line sat at x for the 8 counts of the hold, and x's replicas run at about half the dark current. A dark comparator therefore already conducted, cmp stood some 50 mV up at the ramp start, and the part of the kick that M4 gives while it leaves the triode region at low cmp was already on the photodiode, counted as input. Brighter pixels, whose comparators stay off at x, took the whole kick during the ramp.

Three changes were tried on a bench-driven column outside the project (one drawn pixel at eleven levels, the row selected in the hold, end-point INL against pd at the ramp start 1.70 LSB at tt):

| Change | tt | ss_cold | ff_hot |
|---|---|---|---|
| photodiode junction 9 um square (about 1.6 times the node) | 1.09 | | |
| M4 at W=0.7 L=1.4, and at W=1 L=1, vrst's replica with it | 5.5, 15.5 | | |
| the row selected at the ramp start (kept) | 0.45 | 0.57 | 0.37 |
| none | 1.70 | 1.54 | 1.45 |

A larger node cuts the whole kick but costs pixel area and redraws the slice. A shorter M4 has less channel charge, but the static transfer moves with the M3 to M4 ratio and bows the other way. The read row's sel now rises with its rwl at the ramp start, from one decoder, so every comparator sits off through the hold and takes its whole kick during the ramp. The idle ramp line then swings from VDDC to the released ramp and lifts it by about 3 mV (the column bench's ramp_step_mv), the same in every row, so the dark code at tt went from 15 to 18. The select also steps the photodiode by up to 4 mV within a few nanoseconds of the edge, so every bench now reads pd at the ramp start 20 ns before that edge.

The model needed three more changes to follow. Its delay runs drove a bench copy of the ramp into a column whose generator was cut off its line. The photodiode junction sits on VDDC, and without the generator resetting the line in each hold VDDC stood 1.5 mV higher and fell at the select, so at ss_cold every delay run crossed about a count before the column bench and the agreement read 2 LSB. The delay runs now convert one row a slot on the column's own ramp, each row reset in the slot before its own, because rows reset together and read 400 us later gained up to 50 mV of dark signal at 70 C. The model's ramp start V_0 is taken after the select's step.

With the row selected at the ramp start the pd INL bench reads 0.57 LSB (tt), 0.64 LSB (ss_cold) and 0.46 LSB (ff_hot), and the kick from the ramp start grows from 7.5 mV (dark) through 8.4 mV (54 mV of swing) to 11.0 mV (197 mV) at tt, nearly in proportion to the swing (one run a corner on the tree of commit 6f2f6a5, trapezoidal integration). With Gear integration (next note) the whole run of commit 558bda9 gives 0.53, 0.62 and 0.44 LSB on the pd INL bench and 0.52, 1.45 and 0.59 LSB for the model's INL row. The planted fault select_in_hold puts sel back at the slot start. The logic bench catches it (2153 failures on a patched copy), and the pd INL bench rejects its row lines before it measures.

## Trapezoidal ringing on the floating ramp

With the row selected on the clock edge that releases the ramp, the crosstalk bench read 2.60 LSB at ss_cold (first faults run on commit 6f2f6a5). The mid-scale row read after the dark row came 2.6 codes early because its ramp fell 1.6 mV further by count 100 than the others. That ramp's bottom plate fell 0.56 % faster as well, while the mean sink current was the same in every slot. Which slots fell faster changed with the maximum step (10 ns or 5 ns) and with a 0 V source put in series with the sink, and in the slots that did, the sink current rang by about 5 nA about its 20.7 nA mean from one time point to the next. That is trapezoidal integration ringing on the floating ramp after the select's charge lands on it. With Gear integration the three ramps agree within 0.02 mV at count 100, and the bench reads 0.10 LSB at ss_cold. Every deck of the column's configuration now runs with method=gear (the option is set once in `signoff/dashcolumn.toml`). The delay bench at ss_cold moved from 493.7 to 494.4 ns and the column bench at tt kept its four codes (one run each).

## Delay text and the noise row's operating point

The datasheet said that the delay includes, at every code, the kick that the comparator gives its own photodiode through M4. The delay bench takes each switching level for the photodiode as it stands 100 ns before the crossing, so the kick before the crossing moves the crossing and shows in the code, which the model counts in the transfer; the text now says so. The noise rows gave a figure without an operating point: both the noise bench and the model's transfer deck hold a dark pixel (pd at vrst, the ramp at its switching point), and the rows and the model page now say so. The project runs .noise at no other level, so the saturation SNR also takes the dark pixel's figure.
