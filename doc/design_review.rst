Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the requirements and the plan. A second set of cases was raised later from the plan and the specification. Each case below was worked through by hand first. The table gives the failing case, its severity, the fix or the reason for none, the bench or run that now covers it, and whether it is closed. Unless a row says otherwise, every figure comes from one whole ``signoff run signoff/dashcolumn.toml`` (``make test`` on commit c73fb11), at the corner named, with the pixel, limiter and sense stage as extracted from the drawn slice and the other blocks as schematic.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - 1
     - The ramp sink's current, drawn through the MIM from x once the ramp is released, steps x by about 30 mV, and dark pixels read 0.
     - serious
     - The sink never stops. Since the ramp rework it sits on the bottom plate of the coupling capacitor and runs through the bottom-plate hold switch between ramps, and no current crosses the reset switch in either phase.
     - Column bench prints ``ramp_step_mv``, the ramp's jump at release: 0.37 mV at tt, 0.03 mV at ss_cold and 0.86 mV at ff_hot. Dark code 19 at tt, 23 at ss_cold and 22 at ff_hot. Closed at tt and ss_cold. The ff_hot step is 0.54 LSB, just above the 0.5 LSB budget, and is the same in every row, so it moves the dark code by half a count and nothing else. Since the row is selected at the ramp start (K1 below), its ramp line's swing lifts the released ramp by a further 3.3 mV at tt (``ramp_step_mv`` in the run of commit 558bda9), also the same in every row.
   * - 2
     - The ramp node's 128-row load pulls x down at reset, and a weak replica recovers in 4 to 6 us. The first row after wake-up differs from steady rows, which a 16-row bench hides.
     - serious
     - The replica is 12 copies of M3 on about 320 nA. The leak block puts 112 rows of row-select junctions on the ramp node. The bias block kicks its lines at release. The wake figure compares against the third row of a running column, and its reference x and vrst come from that row.
     - Wake bench: 9 us at tt, 8 us at ss_cold and 7 us at ff_hot, with x within 1.6 mV of the running column. Closed. The figures rose from 6.5, 7 and 6 us when the idle pull-up was fixed (L1 below), because a running column's rows now release their ramp lines and its reference code moved.
   * - 3
     - With every rst high in sleep, vrst must charge 128 photodiodes at wake-up, 12 to 44 us, and a short simulated sleep hides it.
     - serious
     - Every rst is low in sleep. The leak block carries 112 reset devices on vrst, and the wake bench starts from VDDC, vrst and x at 0 V.
     - Wake bench prints ``vrst_error_mv`` at the ramp start: 0.01 mV or less at every corner. The logic bench (``make logic``) holds every rst low in sleep and for at least 28 counts after the release. Closed.
   * - 4
     - cmp kicks the floating photodiode through M4's gate-drain capacitance and delays every edge by microseconds, which a bench that forces pd cannot see.
     - serious
     - The photodiode node is at least 30 fF (the pd2nw junction is 6.5 um square). M4 is now W=0.5, which halves the kick.
     - Delay bench converts five exposures on floating photodiodes after a real reset and takes each switching level on pd just before the crossing, so the kick moves the crossing and shows in the code, where the model counts it (K1 below), not in the delay. The drawn pixel keeps pd away from cmp (0.115 fF of wiring between them). The delay row is met since R8 below (367, 494 and 326 ns in the run of commit 558bda9). Closed.
   * - 5
     - The falling edge of rst injects charge onto pd, and the dark pixel starts past its crossing.
     - serious
     - 30 fF or more on pd. The injection makes the pixel darker in this polarity (pd is reset low and charged upward), so it moves the dark crossing later.
     - Column bench resets through M1 with 2 ns edges at VDDL 1.89 V (ss_cold) and 1.71 V (ff_hot). The dark code is 25 (tt), 28 (ss_cold) and 27 (ff_hot), and the dark-margin row keeps every one of 30 mismatch samples a corner after the ramp start. Closed.
   * - 6
     - With M3 and M4 at 0.5 um^2 the switching-point sigma is about 17 mV.
     - serious
     - M3 W*L = 13.5 um^2 (W=4.5 L=3) and M4 W*L = 1 um^2 (W=0.5 L=2).
     - Trip bench, 30 fixed-seed samples at tt: 5.1 mV on the extracted pixel. Closed.
   * - 7
     - The delay budget added to 400 ns at the dark end against 30 ns at the bright end, a 370 ns spread.
     - serious
     - A 50 nA dark current, a keeper of about 1 uA so that the bitline falls quickly once the read port wins, and M4 narrowed against the kick.
     - Delay bench at five codes, on the extracted pixel: 599 ns at tt, 816 ns at ss_cold and 477 ns at ff_hot, with spreads of 270, 318 and 187 ns. The dark end sets every corner. The ss_cold figures were 4086 and 3488 ns until the idle pull-up of the row select was fixed (L1 below). The slice configuration's own delay row gives 702, 970 and 557 ns on the extracted slice alone, and its DRC (Magic and KLayout), LVS and extraction pass. That was the state before R8 below, which closes the row: 394, 490 and 348 ns, spreads 148, 81 and 137 ns, and 397, 466 and 352 ns on the slice alone, in the run of commit b4b92cc. Closed.
   * - 8
     - pfet_01v8_lvt moves by about 0.18 V at the skew corners and 0.14 V over temperature. At ff_hot M3 could conduct at zero source-gate voltage, and at the slow cold end the bright crossing would need the ramp below ground.
     - serious
     - M3 stays W=4.5 L=3, and the ramp now floats on a coupling capacitor driven through its bottom plate, so it can go below ground. An idle ramp_r is now pulled to VDDC rather than VDDL (see R2 below): with M3 at L=3 an idle comparator conducts about 1 nA at tt, which the limiters carry.
     - Column bench prints ``x_v``, ``ramp_bright_v`` and ``ramp_end_v``: at ss_cold x is 0.26 V, the bright crossing at 0.004 V and the ramp's end at -0.078 V. x sits 0.19 V below VDDC at ff_hot. The crossing runs are in Crossing runs. Closed at the three CI corners.
   * - 9
     - The keeper loses its margin at fast NMOS, slow PMOS and 70 C, and the level shifter's hardest case (slow NMOS at 0.75 V, fast PMOS at 1.89 V, cold) was never run.
     - serious
     - ss_cold runs with VDDL 1.89 V and ff_hot with 1.71 V. The keeper and the level shifter run at sf_hot and fs_cold among the crossing runs, and the read port is back at L=0.3, where it beats the keeper at fs.
     - Crossing runs (outside CI). With the keeper: 640 times the read-port leakage at sf_hot, hit driven to VDDL at fs_cold, and the read port 4.2 times the keeper's current at fs_cold. With the cascode sense stage that replaced the keeper (R8): the trip current is 234 times the port leakage at sf_hot, hit rises to 1.89 V at fs_cold, and the drawn read port carries 20 times the trip current at fs_cold and 18 times at fs_hot_low (page Crossing runs, commit ccdbe6b). Closed.
   * - 10
     - A saturated pixel draws the growing PMOS current to the end of the ramp, above the power row.
     - moderate
     - The power row holds the 200 mV swing. The saturated case is printed beside it and capped by the limiters.
     - Power bench: 0.71 uW worst in range, and ``vdda_saturated_uw`` of 0.99 uW printed beside it at tt. Closed.
   * - 11
     - A t_wake of 40 counts uses the whole 10 us.
     - moderate
     - t_wake of 28 counts.
     - Logic bench: the first rst comes at least 28 counts after the release at the pin, and the first ramp start 36.2 to 36.6 counts (9.05 to 9.15 us) after it in the bench's three wake-ups. Closed.
   * - 12
     - An unmatched limiter drop of 5 mV bows the bright end by 2 to 3 LSB of INL.
     - moderate
     - The limiter drops are to be matched within 0.9 mV at the bright end.
     - Delay bench prints ``limiter_drop_mv``: 11.7 mV at tt, 9.9 mV at ss_cold and 13.6 mV at ff_hot in the run of commit 558bda9. The NMOS cap must stay above the PMOS cap for over-range pixels, which works against equal drops. The INL row, which the drop feeds, is met at every corner against pd at the ramp start: 0.52, 1.45 and 0.59 LSB end-point on the model, 0.53, 0.62 and 0.44 LSB on one drawn pixel (row inl_transistor). Open against the 0.9 mV budget.
   * - 13
     - CI over 30 minutes.
     - moderate
     - Three corners in CI, benches of one to a few minutes.
     - ``.ci/run`` prints CI's wall time, and each closing note records it. The logic's flow (about 10 minutes on two threads), the two-pass delay bench and the model bench (about 3.3 minutes a corner, above the 2 minutes planned) are the longest parts of the run. The trip and margin benches now find the switching point with a 5 mV sweep and read it with a 0.25 mV one, a sixth of their former points.

Cases raised later
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - A
     - After a long sleep in light, the first rows are read before the reset pointer has reset them, and their codes show the sleep time. The wake bench holds pd through 1 MOhm and hides it, and a wrong vrst too.
     - serious
     - After t_wake the reset pointer runs alone for N rows before row 0 is read as valid. The 10 us row stays the analog readiness figure.
     - The logic bench checks the rule for N of 1, 5 and 127: the reset pointer alone for N slots, row 0 read first and first valid, and every read row reset N slots before. The wake-up bench with the logic (``wake_logic``: a long sleep in light, release, the RTL through d_cosim, real row resets and floating photodiodes) read the first valid row 1.24, 1.90 and 1.41 LSB from a settled one at tt, ss_cold and ff_hot, from crosstalk through vsc (L2 below), not the sequence. With the cascode sense stage it reads 0.19, 0.65 and 0.13 LSB in the run of commit b4b92cc, within the project's own 1 LSB row. Closed.
   * - B
     - Mismatch makes some dark pixels cross before the ramp starts. Their hit never falls, or the latency subtraction wraps below 0.
     - serious
     - x is set by copies of M3 at about half the dark current, so with the read port's own margin the dark crossing comes some 40 mV of ramp after the start. A conversion whose bitline has fallen at the ramp start reads 0, and a negative code is clamped to 0.
     - The dark-margin row (margin bench, 30 fixed-seed samples at each of tt, ss_cold and ff_hot) keeps every sample positive: the least of 30 samples is 22.6 mV at tt, 29.6 mV at ss_cold and 26.2 mV at ff_hot. The measurement's code function reads 0 in both cases, with unit tests. The counter clamps the latency subtraction at 0, and the logic bench reads 0 for a pixel that crossed before the ramp start and for a bitline that stays low through the hold. Closed.
   * - C
     - Selecting a dark row while the bitline is still low from the previous crossing can latch it low through M8.
     - serious
     - rwl is a row line of its own. It rises at the ramp start, after the precharge has restored the bitline and M8.
     - Column bench, with the conversion logic in the loop: the full-scale row 0 fires, then the dark row 1 is selected with the bitline low and converts normally (dark code 19 at tt, 23 at ss_cold and 22 at ff_hot). The logic bench checks that rwl rises only in the count in which ramp_rst falls. Closed.

Review of the first column
--------------------------

The first whole column was read as netlists, benches and waveforms at tt, ss_cold and ff_hot, and its findings were worked on in the corner closure.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - R1
     - No full-scale crossing at ss_cold. x sat at 0.276 V and the ramp ended at 0.036 V, while the full-scale pixel needed the ramp below ground. M3 at L=3 needs about 0.83 V of source-gate voltage there, and a short M3 conducts the dark current at no source-gate voltage when fast and hot.
     - serious
     - A study of M3's length with the DC transfer bench found no length that buys more than 80 mV at the slow end without losing linearity or gain. M3 stays W=4.5 L=3, and the ramp is now the floating top plate of a coupling MIM whose bottom plate carries the sink and an integrating MIM, so it follows the bottom plate below ground. The bottom plate is held at VDDL between ramps, and the reset switch closes about 100 ns after it, so that x is never pulled down by the last ramp's end.
     - Column bench at every corner, with the logic in the loop: span 161 (tt), 159 (ss_cold) and 167 (ff_hot) codes, no over-range edge. The bright crossing and the ramp's end print at 0.175 and 0.073 V (tt), 0.014 and -0.076 V (ss_cold), 0.347 and 0.250 V (ff_hot). Closed. The ramp has no feedback loop or self-biased node, so there is no stability or start-up run.
   * - R2
     - Wake-up took 15 us at ss_cold, because bn charged on 50 nA through some 1.2 pF of gates, and the wake bench's settled x was not the running column's.
     - serious
     - The bias block kicks nramp, bn and ix to VDDC and pg and bp to ground for about 2 us after release, from a timer of real devices, and each line settles through its own diode. The wake bench takes its reference x and vrst from the running column. The ramp rework then showed a second cause: the select kick on x carried from row to row, and a woken column converted 2 codes below a running one at every corner. x now has 12 copies of M3 on about 320 nA, and an idle ramp_r sits at VDDC, which cuts the kick to a third.
     - Wake bench: 9 us (tt), 8 us (ss_cold) and 7 us (ff_hot), with x within 1.6 mV and vrst within 0.03 mV of the running column. Closed. The timer is open-loop, so no start-up run applies.
   * - R3
     - The bench photocurrent followed v(pd) and clamped at the target swing through an ideal sample-and-hold, which also cancelled the row-select kick.
     - moderate
     - The column and delay benches use constant currents from 1 us after the row's reset to its ramp start, and print the swing that the comparator sees beside each code.
     - Column bench: full-scale swing 195 mV (tt), 184 mV (ss_cold) and 207 mV (ff_hot). Closed.
   * - R4
     - The mid-scale code bowed -2.4 LSB from the end-point line at tt.
     - moderate
     - The DC transfer bench (``make transfer``) sweeps the ramp at eleven photodiode levels over 200 mV and prints the end-point and best-fit nonlinearity in LSB of the corner's own ramp. It takes the comparator's level at half supply with the precharge on, because the sensed output is bistable in DC.
     - Transfer bench at the three corners, run by hand: end-point 1.66, 2.14 and 0.78 LSB and best-fit 1.12, 1.57 and 0.50 LSB at tt, ss_cold and ff_hot for the slice alone. The INL row, from the column model with the ramp's own bow, gives 0.89, 0.97 and 0.70 LSB end-point, and the model matches the transistor conversions within 1, 2 and 1 codes. Closed.
   * - R5
     - The dark pixel's margin against crossing before the ramp starts was set at tt alone.
     - serious
     - The margin bench gives the ramp distance from x down to a dark pixel's switching level, as the project's own row dark_margin with 30 fixed-seed samples at every corner.
     - the least of 30 samples is 22.6 mV at tt, 29.6 mV at ss_cold and 26.2 mV at ff_hot. Closed.
   * - R6
     - The crossings of the specification's ranges had not been run.
     - serious
     - ``make crossings`` runs the column, transfer, sense block, bias, margin and read-port benches at nine crossing corners, outside CI, and the page Crossing runs records them with their commands.
     - Crossing runs at sf_cold, fs_cold, ff_hot_low, fs_hot_low, sf_hot, ss_hot, ff_cold, ff_hot_rc_high and ss_cold_rc_low, repeated on commit c73fb11: every corner converts with the logic in the loop, with spans of 131 to 218 codes, and no over-range edge. The slice's DC transfer alone is 2.69 LSB from its end-point line at ss_hot, and the model bench there gives an INL of 1.00 LSB. Closed.
   * - R7
     - The second planted circuit fault was missing.
     - moderate
     - The fault integrator_size_slip types the ramp's integrating MIM as 3.7 um square instead of 37, a slip in the corner-critical ramp, aimed at the column bench.
     - The faults check: the convert row goes from met to missed (0, 28 and 0 codes). Closed.

Findings of the logic and model work
------------------------------------

The logic in the loop and the column model each ran the column in ways that the earlier benches had not, and two faults came out.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - L1
     - A deselected row's ramp_r stays near the ramp's end level, because the idle pull-up (pfet_01v8, well at VDDL) sees only VDDC of gate drive against a body-raised threshold. Its comparator keeps drawing the limiter current through the next rows. At ss_cold three rows in the same light read 161, 203 and 255, and the delay bench's bright end took 4.1 us.
     - serious
     - The pull-up is a pfet_01v8_lvt W=0.42 L=0.5 in a VDDC well (design notes, Idle ramp_r left below ground).
     - Wake-up bench with the logic, model bench and delay bench at every corner: the three rows read 161, 163 and 163 at ss_cold, the model's INL there fell from 6.25 to 0.97 LSB, and the ss_cold delay from 4086 to 816 ns. Closed.
   * - L2
     - When a read row fires, vsc rises by some 0.26 V and kicks every exposing photodiode up through its M4 gate by about 28 mV, and down again at the next precharge. The kicks differ by 1 to 2 mV, so a row's code depends on how many read rows fired in its exposure. The first row after a long sleep in light misses one such kick.
     - moderate
     - No fix in this design. Selecting rows in the slots of the reset pointer alone, so that the ramp saw the same select history, did not help (2.6 LSB at ss_cold) and was dropped. A clamp on vsc would take back part of what the feedback device saves.
     - Wake-up bench with the logic: 1.24, 1.90 and 1.41 LSB at tt, ss_cold and ff_hot against 1 LSB, and 0.19, 0.65 and 0.13 LSB after the sense-stage rework (run of commit b4b92cc). The crosstalk bench now judges the vsc kick directly (R9 below): whole rise-and-fall pairs cancel once every reset lies in the hold. Met.


Review of the drawn slice, the logic and the model
--------------------------------------------------

Main was read again as netlists, benches and waveforms, with the delay bench rerun at tt and ss_cold and the internal nodes saved, and the column and delay benches run at six corners that neither CI nor the crossing runs use. R8, R10, R12 (the benches), R16 and R17 are closed by the sense-stage rework below. R9, R11, R12 (the transfer against light), R14, R15 and R18 are taken up in the next section. R13 belongs to later work and stays open.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - R8
     - The delay was 599 ns (tt) and 816 ns (ss_cold). At the dark pixel's crossing cmp was already at 0.54 V, and the rest was the bitline falling some 0.45 V to a mid-supply sense trip at the small margin of read-port current over a keeper that stayed fully on. The keeper was 640 times the port leakage at sf_hot.
     - serious
     - The sense stage is a current comparator: an NMOS cascode holds the bitline one VGS below VDDC on a standing current of about 100 nA, and a 300 nA load on the small node above it trips once the read port carries about 200 nA, so the bitline moves only by n*vT*ln(3). The keeper is gone, and the limiter's feedback device takes its gate from the sense stage's fb. M3 went to W=1.5 L=1, which cuts the comparator's own lag, and M6 to L=0.5 (design notes, Bitline against the keeper, Comparator output lag, Sense trip current against ss_cold).
     - Delay bench at five codes in the whole run of commit b4b92cc: largest delay 394 ns (tt), 490 ns (ss_cold) and 348 ns (ff_hot), spreads 148, 81 and 137 ns. The dark end sets tt and ff_hot, and the full-scale code sets ss_cold. Closed. The plan's aim of 350 ns is reached at ff_hot only, and the six extra corners of the review were not rerun.
   * - R10
     - The slice-alone bench read 15 to 20 % above the column's delay on the same extracted leaves, with its ramp at a fixed 1.5 mV a count from a fixed start.
     - moderate
     - The slice bench runs the column's bias and ramp blocks first and drives each ramp line along that corner's ramp, and its idle ramp lines sit at the supply as the column's do. Its column load follows the leak block's drawn-pixel wire. The design notes (Slice bench ramp from the ramp block) list what still differs.
     - Slice configuration in the same clone: 397 ns (tt), 466 ns (ss_cold) and 352 ns (ff_hot), with DRC in Magic and KLayout, LVS and extraction passing and the planted bitline_via fault caught. The slice bench is 3 ns slower than the column at the tt dark end and 24 ns faster at the ss_cold full-scale code. Closed.
   * - R12
     - Every bench ended each photocurrent at the row's ramp start, but the pixel has no shutter.
     - serious
     - The column, delay, slice and model benches keep the light on through the conversion at the rate of a lead of 16 slots, after a compressed early exposure, and print pd at the ramp start and at the crossing beside each code. The INL row has since moved to pd at the ramp start (K1 below). The transfer against light belongs to later work.
     - Column, delay, slice and model benches print pd at the ramp start and at the crossing beside each code. In the whole run of commit b4b92cc the model's INL against pd at the crossing is 0.55, 1.75 and 0.53 LSB, and the model agrees with the transistors within 1 LSB. Closed for the benches.
   * - R16
     - ``make`` failed in a fresh clone, because the column bench needs the extracted pixel that only ``make layout`` wrote.
     - serious for a user
     - ``make``, ``make sim`` and ``make blocks`` build the layout, the d_cosim library and the Python environment in ``build/venv`` from file targets, and every signoff call runs with that environment. CI runs ``make`` once, at tt, after ``make test``.
     - The CI script runs ``make`` after ``make test``. In the run of commit b4b92cc on a fresh clone ``make`` built what it needed and printed the four codes at tt (15, 96, 181 and 255, span 166). Closed.
   * - R17
     - The ramp block bench loaded each ramp line with an M3 a ninth of the pixel's gate area.
     - minor
     - It loads the selected lines with the pixel's own M3 and junctions (now W=1.5 L=1).
     - Ramp block bench (``make blocks``) at tt, ss_cold and ff_hot with the full M3 of W=4.5 L=3: the select error two microseconds after a select rose from 0.65 to 1.67 mV at tt and from 1.43 to 2.74 mV at ss_cold, and the column and wake benches, which always used the real pixel, were unaffected. Closed.

Crosstalk, the transfer against light and the code window
---------------------------------------------------------

These findings of the review of the drawn slice, the logic and the model were worked in one piece. Unless a row says otherwise, its figures come from one whole ``signoff run signoff/dashcolumn.toml`` in the CI script on a fresh clone of commit 77eff31, with the pixel, limiter and sense stage as extracted and the other blocks as schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - R9
     - Crosstalk through vsc. Every reset ran for the first 32 counts of its slot, 24 counts into the ramp of the row being read, over a dark read pixel's crossing. A fired pixel lifts vsc, and every floating photodiode follows it through M4, but one held by its reset sees only the fall. A mid-scale row read after a dark row read 114 where the same row after a full-scale row read 122 at tt (8.2 LSB).
     - serious
     - Each reset runs from count 1 to count 7 of its slot, inside the hold, after the last read row is deselected (vsc is back within 2 mV of its idle level by count 2) and one count before the ramp starts. The wake-up wait now ends at the first rst. The bench-driven resets of the column, power, delay and slice benches follow the same window (design notes, Resets across the ramp start).
     - Crosstalk bench, the project's row crosstalk at 1 LSB: a mid-scale row read after, and reset during, a dark, a full-scale and an over-range row, with the logic in the loop and the light on. 0.07 LSB (tt), 0.10 LSB (ss_cold) and 0.29 LSB (ff_hot) in the run of commit 558bda9, with the row selected at the ramp start and Gear integration (design notes, Trapezoidal ringing on the floating ramp). The planted fault reset_past_ramp_start (the 32-count reset back) fails the row. wake_logic is met at 0.14, 0.35 and 0.28 LSB. The reset move made the drawn slice alone read 513.5 ns at the ss_cold dark end, which the 62.5 nA dark current brought back (design notes, Slice delay at ss_cold after the reset move). Closed.
   * - R14
     - The ramp was said to remember the previous row: 1.6 to 1.8 mV lower after a row without a crossing at tt.
     - serious
     - A twelve-slot column deck on commit f119e82 found the ramps after a crossing row, a never-firing row and an empty slot within 0.12 mV of each other. What depended on history was the start level, set by charge that leaked onto the floating ramp through the pass PMOS of the 128 idle row selects, whose wells sat at VDDL. Those wells are now at VDDC (design notes, Ramp start after the hold).
     - The crosstalk bench prints the ramp at its start and 100 and 200 counts on after each row: within 0.05 mV after the dark, full-scale and over-range rows at every corner. wake_logic saves the ramp and prints the same: its first ramp after the long hold starts 0.10 mV (tt), 0.11 mV (ss_cold) and 0.13 mV (ff_hot) below the settled one. The start of a running column's ramp still sits 0.46 LSB above the settled x at ss_cold on the twelve-slot deck (commit e5228ee), against the plan's 0.25 LSB, and is listed as ramp_hold. Closed for the memory, open for the hold.
   * - R12
     - The transfer against light. With the lead N as the exposure, the light that charges the photodiode through its own conversion bends the code: by hand, 73 LSB of INL against light at N = 1 and 1.7 LSB at N = 16.
     - serious
     - The model gives the code of a pixel under constant light at every lead from 1 to 127, with the comparator's kick on its own photodiode taken from its delay runs, and prints the window of leads whose INL against light stays within 2 LSB. One column run at tt with the logic in the loop at the shortest such lead checks it (page Column model).
     - Model bench in the run of commit 558bda9: leads 14 to 127 (tt), 45 to 127 (ss_cold) and 11 to 127 (ff_hot) hold 2 LSB; 62, 74 and 53 LSB at lead 1. The light run at lead 14 gives the logic's three codes (project row light_agreement at 2 LSB). The long leads at ff_hot, 2.06 LSB at lead 127 on commit 77eff31, hold since the row is selected at the ramp start (K1 below). Closed.
   * - R11
     - The datasheet said that mismatch never puts a dark pixel before the ramp start, from 30 samples.
     - moderate
     - The model bench draws 30 columns (bias, ramp block, a dark and a full-scale pixel with their limiters) in one deck with mismatch on, takes the margins' means from the model's nominal column with the reset injection and the select kick, and prints the expected dark zeros of a 128 x 128 array from a normal fit.
     - Model bench in the run of commit 558bda9: 177 (tt), 121 (ss_cold) and 26 (ff_hot) expected dark zeros, with a dark margin of 30.9, 32.9 and 39.3 mV and a sigma near 13.4 mV. The datasheet states them. The plan's fewer than one is far off and is listed as expected_dark_zeros. Closed for the statement, open for the design.
   * - R15
     - Headroom at the top of the code range: at the fast-PMOS hot crossing the full-scale code was 248.
     - moderate
     - The model bench prints the expected full-scale clips of a 128 x 128 array from the same 30 columns. The column bench was rerun at the nine crossings.
     - Model bench in the run of commit 558bda9: 0.02 (tt), 27.7 (ss_cold) and 9e-6 (ff_hot) expected clips, most of the top sigma being the ramp sink's own mismatch. Column bench at the crossings (make crossings, before the last two circuit changes): full-scale codes of 158 to 224, 209 at fs_hot_low. With the top sigma of the CI corners that is roughly 1400, 230 and 170 clipped pixels at ff_hot_rc_high, fs_hot_low and fs_cold, which the datasheet gives per crossing. ss_cold and the crossings are listed as expected_full_clips. Open.
   * - R18
     - No bench ran an exposure longer than one slot, so the dark signal over 8.4 ms was unknown.
     - for the datasheet
     - A dark bench resets a photodiode, leaves it dark for 127 slots and converts two probe rows for the corner's LSB. It runs at gmin 1e-18 S, because ngspice's default puts some 0.4 pA across the photodiode junction.
     - Dark bench (reported row dark_signal, stretch): see the datasheet, Dark signal. At 70 C the kit's junction leaks about 4.3 pA and a dark pixel reaches full scale after some 25 slots of exposure, listed as dark_signal. Open.

Kick before the ramp start
--------------------------

Figures from one whole ``signoff run signoff/dashcolumn.toml`` in the CI script on a fresh clone of commit 558bda9.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - K1
     - INL against pd at the ramp start: 2.64 LSB at tt. Selected in the hold, dark comparators kicked their photodiodes early.
     - serious
     - sel rises with rwl at the ramp start.
     - Row inl_transistor: 0.53, 0.62, 0.44 LSB. Fault select_in_hold. Closed.
   * - K2
     - Documents said the delay includes the kick, and the noise row named no operating point.
     - for the datasheet
     - The kick moves the crossing and shows in the code. Noise rows say dark pixel.
     - Datasheet, README, model page. Closed.
