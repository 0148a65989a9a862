# dashcolumn

dashcolumn is one pulse-width-modulation readout column for a microwatt-class 128-row image sensor on SKY130. Every pixel holds a two-transistor subthreshold comparator: a pfet_01v8_lvt driven by a falling ramp over an nfet_01v8_lvt driven by the photodiode. When the ramp-driven current overtakes the photodiode-driven one, the pixel's read port draws current from the bitline. The sense stage holds the bitline on a cascode and compares that current with a reference, shifts the decision to the 1.8 V logic supply, and the count of the 4 MHz clock at that edge is the pixel's 8-bit code. Column limiters cap the comparator current, and a feedback device driven by the sense stage cuts it once the pixel has fired. The analog supply is 0.75 to 0.85 V, and a PMOS header turns the whole column off between frames.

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
```

## Results

The datasheet (`doc/datasheet.md`) gives every row at each corner with its source, and the plots. The figures below come from one whole `signoff run` of both configurations on commit 558bda9 (the CI script on a fresh clone for `signoff/dashcolumn.toml`, and `signoff run signoff/slice.toml` in the same clone), at the corners of the specification (tt: 0.80 V, 27 C; ss_cold: 0.75 V, 0 C; ff_hot: 0.85 V, 70 C). The pixel, the limiter and the sense stage are simulated as extracted from the drawn slice, and every other block as its transistor schematic; signoff labels such a mixed run as schematic. The INL row comes from the column model fed by block runs at the same corner, read against the photodiode voltage at the ramp start with the comparator's kick on its own photodiode counted in the transfer, and one drawn pixel converted at eleven levels checks it on transistors.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Code span of the 200 mV swing, logic in the loop | at least 128 codes | 163 | 166 | 164 | met |
| INL against photodiode voltage at the ramp start (model) | at most 2 LSB | 0.52 | 1.45 | 0.59 | met |
| The same on one drawn pixel at eleven levels, logic in the loop (own row) | at most 2 LSB | 0.53 | 0.62 | 0.44 | met |
| Model against transistor conversions | at most 2 LSB | 1 | 1 | 1 | met |
| Delay from ramp crossing to sensed bitline | at most 500 ns | 367 | 494 | 326 | met |
| Spread of that delay | at most 250 ns | 123 | 93 | 126 | met |
| Switching-point sigma at mid-scale, 30 samples | at most 15 mV | 7.0 | | | met |
| Analog power, worst of dark, mid and full scale | at most 1.2 uW | 0.90 | | | met |
| Power-down current from VDDA | at most 5 nA | | | 0.025 | met |
| Wake-up to a conversion within 1 LSB | at most 10 us | 6.0 | 6.5 | 5.5 | met |
| First valid row after a long sleep in light (own row) | at most 1 LSB | 0.14 | 0.35 | 0.28 | met |
| Crosstalk, a mid-scale code against the row read before it (own row) | at most 1 LSB | 0.07 | 0.10 | 0.29 | met |
| Model under constant light against the logic in the loop (own row) | at most 2 LSB | 0 | | | met |
| Comparator input-referred noise, an estimate from .noise, dark pixel (pd at vrst) | at most 1 mV (stretch) | 0.29 | 0.28 | 0.31 | met |
| Dark margin from the ramp start, least of 30 samples (own row) | above 0 mV | 11.3 | 17.6 | 8.9 | met |
| Logic testbench failures and unknown outputs after reset | 0 | 0 and 0 | | | met |
| Logic flow: violations, setup and hold slack (ns) | 0, at least 0, at least 0 | 0, 194.1, 0.131 | | | met |
| Pixel pitch (reported) | | 12.2 x 11.2 um | | | drawn |
| Slice delay on the extracted slice alone (slice configuration) | at most 500 ns | 372 | 488 | 335 | met |

The switching-point sigma is the comparator's own spread with its limiters: the trip bench sets the ramp and the photodiode from the bench, so the spread of the vrst and x replicas, which the whole column shares, is not part of it. The dark margin takes that shared spread in, but it holds the dark photodiode exactly at vrst, so it leaves out the reset injection and the select kick that darken a real dark pixel. The model, which takes them in, expects some 26 to 180 dark pixels of a 128 x 128 array to read 0 (datasheet, Code window under mismatch). The noise row is an estimate for a dark pixel only, its ramp at that pixel's switching point; no run of the project gives it at mid or full scale. The crossings of the specification's ranges are run outside CI by `make crossings`, and the page Crossing runs (`doc/crossings.md`) records them.

## Commands

| Command | What it does |
|---|---|
| `make` | converts four rows (full scale, dark, mid-scale, over-range) on the whole column at tt, with the conversion logic in the loop through d_cosim, and prints their codes (`make CORNER=ff_hot` for another corner); first builds what is missing or out of date: the layout, the d_cosim library and the Python environment |
| `make cosim` | compiles the conversion logic with Verilator for d_cosim into `build/cosim/` (the column benches need it) |
| `make test` | `signoff run` on each configuration in `signoff/`, whole, then the pytest suite of the measurement scripts; CI runs it and then `make` |
| `make sim BENCH=delay CORNER=ss_cold` | one bench at one corner, after the same builds as `make` |
| `make layout` | draws the slice and its leaf cells from `layout/slice.tcl` into `build/layout/`, and writes the copies of the extracted pixel, limiter and slice that the benches simulate (the photodiode's rs_int=0 restored and parallel units merged, by `layout/extracted.py`) |
| `make transfer` | the slice's DC switching level against pd at tt, ss_cold and ff_hot, with its nonlinearity in LSB of each corner's ramp |
| `make picture` | redraws `doc/slice.png` from the slice GDS |
| `make plots RUN="..."` | redraws the datasheet's plots from the logs of the last whole run in `build/signoff/`, naming that run on each (needs matplotlib) |
| `make blocks` | the block benches of the comparator, the sense stage, the ramp with its bias, and the bias block's reference currents, after the layout and the Python environment |
| `make venv` | makes the Python environment `build/venv` with NumPy from the system's Python 3; every `signoff` call of the Makefile runs with it first on PATH, so that the benches' `python3` finds NumPy (`make test` adds pytest) |
| `make logic` | the conversion logic's self-checking testbench and reset test in Icarus Verilog (page Conversion logic, `doc/logic.md`) |
| `make flow` | takes the conversion logic (`rtl/`) through the stock OpenROAD flow on sky130_fd_sc_hd to a routed GDS in `build/flow/`, and prints its worst slack at the slow and fast corners and its antenna violations |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, outside CI, into `build/crossings/` (results in `doc/crossings.md`) |

## Tools

- ngspice 45 and the sky130A PDK under `$PDK_ROOT`.
- Magic with the kit's sky130A tech file, which draws the slice (`make layout`), and KLayout's Python module (`$PYTHON_EXE`) for the slice picture.
- The OpenROAD flow scripts under `$FLOW_HOME`, with OpenROAD, Yosys (its built-in read_slang reads the SystemVerilog) and KLayout, for the logic's flow (`make flow`).
- `signoff`, the sign-off command installed on the machine (`signoff help`). It runs every bench at the corners, holds each figure to the specification's limits, and prints the open items. Its last line is the verdict, and only SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.
- Icarus Verilog 13 (`iverilog` and `vvp`) for the logic's testbenches, and Verilator 5 with g++ for the logic in the column benches (ngspice's d_cosim, through its vlnggen script).
- Python 3 with NumPy and pytest for the measurement scripts, the command benches in `benches/` and the model in `model/`. The Makefile installs them in the virtual environment `build/venv` (`make venv`; pytest only for `make test`). matplotlib draws the datasheet's plots (`make plots`), outside CI.

The limits are the specification's, copied unchanged into `signoff/dashcolumn.limits.toml` and `signoff/slice.limits.toml`. `signoff/dashcolumn.toml` adds the blocks and the benches, and `signoff/slice.toml` judges the drawn slice alone (DRC in Magic and KLayout, LVS in netgen, extraction and the slice delay).

## Open items

`signoff/pending` lists every figure that is not met yet, each with its reason, and CI prints it: the limiter drop matching, the crossing runs not yet repeated for the present design, the expected dark zeros and full-scale clips of a 128 x 128 array, the ramp's start level after the hold at ss_cold, and the dark signal at 70 C. `doc/design_review.rst` gives the status of each review finding, and `doc/notes.md` records each design failure met on the way.

## How a conversion runs

A row takes 264 counts (66 us). In the first 8 counts the bitline is precharged (pre_n low) and the ramp is held, with no row selected: the bottom plate of its coupling capacitor goes back to VDDL, and a reset switch ties the top plate, which is the ramp, to x. At the ramp start both let go, and the always-on sink pulls the bottom plate down, so the floating top plate falls for 256 counts at about 1.45 mV a count (1.33 at ss_cold, 1.57 at ff_hot). It can go below ground, which the slow PMOS needs at 0 C. The row's sel and rwl rise at the ramp start. Its ramp line then joins the ramp, so its comparator sits off through the hold and takes its whole kick on its own photodiode during the ramp, and its read port only reaches the bitline once the precharge has restored it. A dark pixel (pd at vrst) crosses some 40 mV of ramp after the start, near code 20 at tt, and a pixel 200 mV brighter near code 185. The conversion logic (`rtl/`) drives every row line, pre_n and ramp_rst, and counts the code. It resets the row N ahead from count 1 to count 7 of the slot, inside the hold, so that no reset overlaps a ramp while another row's pixel fires. A pixel whose bitline is already low at the ramp start reads 0, and one that never crosses reads 255.

| Signal | Level | Function |
|---|---|---|
| vdda | 0.75 to 0.85 V | analog supply, feeds the header |
| vddl | 1.71 to 1.89 V | logic supply, and the idle level of ramp_r |
| iref | 50 nA into the column | bias reference |
| sleep | VDDL logic, high asleep | opens the header and the IREF input |
| ramp_rst | VDDL logic, high holds | holds the ramp at x |
| pre_n | VDDL logic, low precharges | bitline precharge |
| sel[15:0] | VDDL logic | connects the ramp to a row's comparators |
| rwl[15:0] | VDDL logic | connects a row's read ports to the bitline, from the ramp start |
| rst[15:0] | VDDL logic | resets a row's photodiodes to vrst |
| hit | VDDL logic, high once the pixel fires | to the counter |

The main sizes and why they are what they are sit beside each device in `spice/`, and `doc/notes.md` records each design failure met on the way.

## Layout of the repository

| Folder | Contents |
|---|---|
| `layout/` | the Magic script that draws the slice, its picture script, and the script that writes the simulated copies of the extracted netlists |
| `spice/` | one block a file (pixel, limiter, sense, ramp, rowsel, bias, leak), and the slice and column levels above them |
| `rtl/` | the conversion control and 8-bit counter in SystemVerilog, one module a file |
| `tb/` | the logic's self-checking testbench and its reset test |
| `benches/` | the ngspice decks, their shared stimulus, and the measurement scripts and command benches in Python |
| `flow/` | the flow script of the conversion logic, its flow settings (`config.mk`), its SDC and two small Tcl hooks |
| `model/` | the column model, which predicts INL, fixed-pattern noise and saturation SNR from block runs |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `tests/` | pytest tests of the measurement scripts, with their inputs and the planted faults in `tests/cases/` |
| `crossings/` | the configuration and collector of the crossing runs, which CI does not run |
| `doc/` | the datasheet and its plots with their script, the design review table, the design notes, the crossing runs, the logic and column model pages, and the slice picture |
