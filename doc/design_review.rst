Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the requirements and the plan. A second set of cases was raised later from the plan and the specification. Each case below was worked through by hand first. The table gives the failing case, its severity, the fix or the reason for none, the bench or run that now covers it, and whether it is closed. Unless a row says otherwise, every figure comes from one whole ``signoff run signoff/dashcolumn.toml``, at the corner named, with the pixel, limiter and sense stage as extracted from the drawn slice and the other blocks as schematic.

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
     - Column bench prints ``ramp_step_mv``, the ramp's jump at release: 0.43 mV at tt, 0.10 mV at ss_cold and 0.92 mV at ff_hot. Dark code 48 at tt, 51 at ss_cold and 52 at ff_hot. Closed at tt and ss_cold. The ff_hot step is 0.6 LSB, above the 0.5 LSB budget, and is systematic, so it costs a fraction of a dark code and nothing else.
   * - 2
     - The ramp node's 128-row load pulls x down at reset, and a weak replica recovers in 4 to 6 us. The first row after wake-up differs from steady rows, which a 16-row bench hides.
     - serious
     - The replica is 24 copies of M3 on about 320 nA. The leak block puts 112 rows of row-select junctions on the ramp node. The bias block kicks its lines at release. The wake figure compares against the third row of a running column, and its reference x and vrst come from that row.
     - Wake bench: 6 us at tt, 7 us at ss_cold and 6 us at ff_hot, with x within 1.5 mV of the running column. Closed.
   * - 3
     - With every rst high in sleep, vrst must charge 128 photodiodes at wake-up, 12 to 44 us, and a short simulated sleep hides it.
     - serious
     - Every rst is low in sleep. The leak block carries 112 reset devices on vrst, and the wake bench starts from VDDC, vrst and x at 0 V.
     - Wake bench prints ``vrst_error_mv`` at the ramp start: 0.01 mV or less at every corner. The rule on rst in sleep waits for the conversion logic (listed).
   * - 4
     - cmp kicks the floating photodiode through M4's gate-drain capacitance and delays every edge by microseconds, which a bench that forces pd cannot see.
     - serious
     - The photodiode node is at least 30 fF (the pd2nw junction is 6.5 um square). M4 is now W=0.5, which halves the kick.
     - Delay bench converts five exposures on floating photodiodes after a real reset. On the extracted pixel the kick is the larger part of the delay row's miss (see 7). The drawn pixel keeps pd away from cmp (0.107 fF of wiring between them). Open.
   * - 5
     - The falling edge of rst injects charge onto pd, and the dark pixel starts past its crossing.
     - serious
     - 30 fF or more on pd. The injection makes the pixel darker in this polarity (pd is reset low and charged upward), so it moves the dark crossing later.
     - Column bench resets through M1 with 2 ns edges at VDDL 1.89 V (ss_cold) and 1.71 V (ff_hot). The dark code is 48 (tt), 51 (ss_cold) and 52 (ff_hot), and the dark-margin row keeps every one of 30 mismatch samples after the ramp start. Closed.
   * - 6
     - With M3 and M4 at 0.5 um^2 the switching-point sigma is about 17 mV.
     - serious
     - M3 W*L = 13.5 um^2 (W=4.5 L=3) and M4 W*L = 1 um^2 (W=0.5 L=2).
     - Trip bench, 30 fixed-seed samples at tt: 7.0 mV on the extracted pixel. Closed.
   * - 7
     - The delay budget added to 400 ns at the dark end against 30 ns at the bright end, a 370 ns spread.
     - serious
     - A 50 nA dark current, a keeper of about 1 uA so that the bitline falls quickly once the read port wins, and M4 narrowed against the kick.
     - Delay bench at five codes, on the extracted pixel: DELAY_SENTENCE Open, with the attempts in the design notes.
   * - 8
     - pfet_01v8_lvt moves by about 0.18 V at the skew corners and 0.14 V over temperature. At ff_hot M3 could conduct at zero source-gate voltage, and at the slow cold end the bright crossing would need the ramp below ground.
     - serious
     - M3 stays W=4.5 L=3, and the ramp now floats on a coupling capacitor driven through its bottom plate, so it can go below ground. An idle ramp_r is now pulled to VDDC rather than VDDL (see R2 below): with M3 at L=3 an idle comparator conducts about 1 nA at tt, which the limiters carry.
     - Column bench prints ``x_v``, ``ramp_bright_v`` and ``ramp_end_v``: at ss_cold x is 0.29 V, the bright crossing at 0.004 V and the ramp's end at -0.047 V. x sits 0.15 V below VDDC at ff_hot. The crossing runs are in Crossing runs. Closed at the three CI corners.
   * - 9
     - The keeper loses its margin at fast NMOS, slow PMOS and 70 C, and the level shifter's hardest case (slow NMOS at 0.75 V, fast PMOS at 1.89 V, cold) was never run.
     - serious
     - ss_cold runs with VDDL 1.89 V and ff_hot with 1.71 V. The sense block bench ran at sf_hot and fs_cold with the first keeper and passed.
     - Open: the keeper has since been made about a hundred times stronger, and the sf_hot and fs_cold crossings have not been run again (listed).
   * - 10
     - A saturated pixel draws the growing PMOS current to the end of the ramp, above the power row.
     - moderate
     - The power row holds the 200 mV swing. The saturated case is printed beside it and capped by the limiters.
     - Power bench: 0.58 uW worst in range, and ``vdda_saturated_uw`` of 0.67 uW printed beside it at tt. Closed.
   * - 11
     - A t_wake of 40 counts uses the whole 10 us.
     - moderate
     - t_wake of 28 counts.
     - Not built yet: the logic bench must check the count from the sleep edge to the first ramp (listed).
   * - 12
     - An unmatched limiter drop of 5 mV bows the bright end by 2 to 3 LSB of INL.
     - moderate
     - The limiter drops are to be matched within 0.9 mV at the bright end.
     - Delay bench prints ``limiter_drop_mv``: 16 mV at tt and 12 mV at ff_hot. Open. The NMOS cap must stay above the PMOS cap for over-range pixels, which works against equal drops.
   * - 13
     - CI over 30 minutes.
     - moderate
     - Three corners in CI, benches of one to a few minutes.
     - The whole configuration runs in about 3 minutes on 8 cores. CI's wall time is recorded by ``.ci/run``.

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
     - Not built yet. The rule is written into the logic's open item, with a wake-up run on the real logic, reset and a floating photodiode (listed). The wake bench prints the vrst error beside its figure.
   * - B
     - Mismatch makes some dark pixels cross before the ramp starts. Their hit never falls, or the latency subtraction wraps below 0.
     - serious
     - x is now set by six copies of M3 at a third of the dark current, so the dark crossing comes about 40 mV of ramp after the start, about 4 sigma of the comparator spread. A conversion whose bitline has fallen at the ramp start reads 0, and a negative code is clamped to 0.
     - Column bench (dark code 37 at tt) and trip bench (5.2 mV sigma). The measurement's code function reads 0 in both cases, with unit tests. The counter's handling waits for the logic (listed).
   * - C
     - Selecting a dark row while the bitline is still low from the previous crossing can latch it low through M8.
     - serious
     - rwl is a row line of its own. It rises at the ramp start, after the precharge has restored the bitline and M8.
     - Column bench: slot 0 converts row 4, then the dark row 0 is selected with the bitline low and converts normally (dark code 37 at tt). Closed for the schematic.
