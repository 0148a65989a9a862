# Crossing runs

The column has to work anywhere in the specification's ranges: VDDA from 0.75 to 0.85 V, VDDL from 1.71 to 1.89 V, 0 to 70 C, and every process corner of the kit. CI runs three corners only (tt, ss_cold and ff_hot), which put slow with cold and fast with hot. The comparator weighs a pfet_01v8_lvt against an nfet_01v8_lvt, so the cases that hurt it most are those where the two devices move apart, or where temperature moves against process. We therefore run each block's shortest bench once at the crossings of the ranges, outside CI. Note that the kit's sf is fast NMOS with slow PMOS, and fs the reverse.

The rows on this page come from two trees, and each table says which tree its rows come from. The present design (the cascode sense stage without a keeper, M3 at W=1.5 L=1 and M6 at L=0.5) has been run at part of the crossings only. These eight runs are sense_block at fs_cold and sf_hot, read_port at sf_cold, fs_cold, fs_hot_low and sf_hot, and column at sf_cold and fs_hot_low, all made on commit ccdbe6b. The commands are listed at the end of the page.

Every other row comes from the earlier design and was not rerun. Those rows were made by `make crossings` on commit c73fb11, with M3 at W=4.5 L=3, a keeper on the bitline, the floating ramp, twelve x replicas, the read port at L=0.3, the idle pull-up of the row select as a pfet_01v8_lvt in a VDDC well, and the column bench with the conversion logic in the loop on the extracted pixel, limiter and sense stage. They do not describe the present sense stage or comparator. None of these runs is part of CI, and crossings/crossings.toml sits outside signoff/ for that reason.

## Crossing corners

crossings/crossings.toml includes signoff/dashcolumn.toml, so every bench, cell and layout key is the same as in CI, and adds one corner for each crossing. VDDL sits at 1.89 V where the level shifter has its hardest case (slow NMOS at low VDDA, cold) and at 1.71 V where the header has its hardest case and the unselected read ports leak most (hot). The skew corners use the kit's nominal resistors and capacitors, the slow and fast corners carry high and low passives as in CI, and two corners swap the passives against the transistors.

| Corner | Process | VDDA (V) | Temperature (C) | Resistors and capacitors | VDDL (V) | Case |
|---|---|---|---|---|---|---|
| sf_cold | sf | 0.75 | 0 | nominal | 1.89 | slow PMOS and cold, the ramp's lowest bright crossing |
| fs_cold | fs | 0.75 | 0 | nominal | 1.89 | the level shifter's hardest case |
| ff_hot_low | ff | 0.75 | 70 | low | 1.71 | fast and hot at the low supply |
| fs_hot_low | fs | 0.75 | 70 | nominal | 1.71 | fast PMOS and hot at the low supply |
| sf_hot | sf | 0.85 | 70 | nominal | 1.71 | fast NMOS and hot, where the unselected read ports leak most |
| ss_hot | ss | 0.75 | 70 | high | 1.89 | slow transistors, hot |
| ff_cold | ff | 0.85 | 0 | low | 1.71 | fast transistors, cold |
| ff_hot_rc_high | ff | 0.85 | 70 | high | 1.71 | ff_hot with the MIM high, the slowest ramp |
| ss_cold_rc_low | ss | 0.75 | 0 | low | 1.89 | ss_cold with the MIM low, the fastest ramp |

## Benches

| Bench | What it shows |
|---|---|
| column | the whole column converts a dark, a mid-scale, a full-scale and an over-range row, and prints the codes, the span, x, the ramp at the bright crossing and the ramp end |
| transfer | the slice's DC switching level on the ramp against pd in 20 mV steps, and its nonlinearity in LSB of the corner's own ramp |
| sense_block | the sense stage alone: hit delay, level shifter output, idle bitline, bitline hold over a whole row, the trip current and the leakage of the 127 unselected read ports |
| bias_dc | the reference currents of the bias block into replicas of their loads (nA) |
| margin | the ramp distance from x down to a dark pixel's switching level, one run without mismatch |
| read_port | the pixel's read port as drawn against the sense stage's trip current, with the bitline at the level the cascode holds |

## Sense stage and read port

The sense stage holds the bitline one VGS below VDDC with an NMOS cascode whose gate is at VDDC. The cascode carries a standing current of about 100 nA from a sink on the bn reference. A load of 12 bp units (about 300 nA) on the small node s works against it, so s stays high until the read port adds about 200 nA (121 to 217 nA at the corners run), and then falls and raises hit. Once the pixel has fired, the load is switched off.

Two ratios judge the stage at each corner.

| Ratio | Bench | Least value | Reason |
|---|---|---|---|
| trip current over the leakage of the 127 unselected ports (trip_na / leak_na) | sense_block | 5 | a row with every cmp low must never fire the stage |
| read-port current over trip current (port_over_trip) | read_port | 1.5 | a pixel whose cmp has reached VDDC must fire the stage at every corner |

The sense_block bench also checks that hit stays low over a whole row with every cmp low (hold). crossings/collect.py forms trip_na / leak_na from the two printed figures, and a run that lacks either figure, or prints a leakage of zero or less, counts as a failure.

In crossings/read_port.sp a sense instance gets its bias lines from two-device mirrors fed with 50 nA, as in the sense block bench, with the precharge off and the 127 unselected ports on its bitline. Its operating point gives the idle bitline level. The drawn port (M5 and M6 as in spice/pixel.spice, W=0.42 with L=0.3 and L=0.5, rwl at VDDL and cmp at VDDC) then sits on a source set to that level, and its current is port_ua. A DC sweep of a current source on the instance's bitline gives the trip current, the current at which hit passes VDDL/2. The bitline falls by about 30 to 45 mV as the current grows toward the trip and snaps to ground at the trip itself, so the deck prints its level one 2 nA sweep step below the trip beside the idle level. The ratio is taken with the port at the idle level. The deck fails if hit is already high with the port off.

## Running

    make crossings

builds the layout and the extracted leaves (`make layout`), then runs every bench at every crossing corner with one ngspice thread, two runs at a time. Each run writes build/crossings/BENCH-CORNER.log with its command, everything that `signoff sim` printed and its exit status. crossings/collect.py then writes build/crossings/table.md, which holds the tables, failures and commands. `signoff sim` exits 1 when a row of the configuration is missed, so a run counts as broken only when it printed no figures. `make crossings-clean` removes the logs, so that every run is made again.

A subset is run by naming its logs, for example `make -j3 build/crossings/read_port-fs_cold.log`. collect.py wants every listed bench at every listed corner, so the present rows were collected once for each bench:

    python3 crossings/collect.py --corners "sf_cold fs_hot_low" --benches column build/crossings
    python3 crossings/collect.py --corners "sf_cold fs_cold fs_hot_low sf_hot" --benches read_port build/crossings
    python3 crossings/collect.py --corners "fs_cold sf_hot" --benches sense_block build/crossings

## Results

### column

The sf_cold and fs_hot_low rows are from the present design. The other seven are from the earlier design at c73fb11 and were not rerun.

| Corner | Tree | dark | mid | full | over | span | full swing (mV) | x (V) | bright ramp (V) | ramp end (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| sf_cold | ccdbe6b | 19 | 94 | 172 | 255 | 153 | 184.3 | 0.236 | -0.0259 | -0.132 |
| fs_cold | c73fb11 | 22 | 118 | 231 | 255 | 209 | 207.0 | 0.478 | 0.137 | 0.104 |
| ff_hot_low | c73fb11 | 23 | 107 | 189 | 255 | 166 | 201.3 | 0.552 | 0.253 | 0.155 |
| fs_hot_low | ccdbe6b | 19 | 90 | 209 | 255 | 190 | 198.8 | 0.649 | 0.345 | 0.281 |
| sf_hot | c73fb11 | 25 | 105 | 177 | 255 | 152 | 184.2 | 0.434 | 0.18 | 0.0751 |
| ss_hot | c73fb11 | 28 | 112 | 188 | 255 | 160 | 178.3 | 0.388 | 0.142 | 0.0593 |
| ff_cold | c73fb11 | 17 | 97 | 183 | 255 | 166 | 211.4 | 0.518 | 0.22 | 0.112 |
| ff_hot_rc_high | c73fb11 | 27 | 132 | 231 | 255 | 204 | 206.9 | 0.649 | 0.346 | 0.317 |
| ss_cold_rc_low | c73fb11 | 19 | 86 | 150 | 255 | 131 | 184.3 | 0.257 | 0.0135 | -0.139 |

The column bench was run again at all nine crossings on commit 4db49cd, with every reset inside the hold (`make build/crossings/column-CORNER.log` for each corner, two at a time). That tree came before the row-select well change and the 62.5 nA dark current, which moved the CI corners' spans by 4 codes or less. Every corner converts with the logic in the loop, and no over-range row gives an edge.

| Corner | dark | mid | full | span |
|---|---|---|---|---|
| sf_cold | 19 | 98 | 172 | 153 |
| fs_cold | 15 | 109 | 206 | 191 |
| ff_hot_low | 17 | 101 | 181 | 164 |
| fs_hot_low | 20 | 116 | 209 | 189 |
| sf_hot | 22 | 104 | 178 | 156 |
| ss_hot | 25 | 111 | 190 | 165 |
| ff_cold | 12 | 98 | 181 | 169 |
| ff_hot_rc_high | 19 | 124 | 224 | 205 |
| ss_cold_rc_low | 18 | 90 | 158 | 140 |

The largest full-scale code is 224 at ff_hot_rc_high, 31 codes below 255.

### transfer

Every row is from the earlier design at c73fb11 and was not rerun.

| Corner | span | end-point (LSB) | best-fit (LSB) | LSB (mV) | x (V) | vrst (V) |
|---|---|---|---|---|---|---|
| sf_cold | 152.2 | 0.881 | 0.65 | 1.58 | 0.205 | 0.432 |
| fs_cold | 154.4 | 1.16 | 0.792 | 1.58 | 0.475 | 0.508 |
| ff_hot_low | 145.2 | 0.758 | 0.484 | 1.69 | 0.55 | 0.396 |
| fs_hot_low | 159.7 | 1.62 | 1.05 | 1.51 | 0.606 | 0.464 |
| sf_hot | 150 | 1.84 | 1.17 | 1.52 | 0.43 | 0.389 |
| ss_hot | 160.9 | 2.69 | 1.65 | 1.38 | 0.386 | 0.454 |
| ff_cold | 143.4 | 0.41 | 0.331 | 1.74 | 0.512 | 0.445 |
| ff_hot_rc_high | 176 | 0.953 | 0.61 | 1.39 | 0.647 | 0.398 |
| ss_cold_rc_low | 133.2 | 1.77 | 1.29 | 1.72 | 0.257 | 0.498 |

### sense_block

These rows are from the present stage, on commit ccdbe6b, where the trip current comes from a slow current ramp on a probe copy of the stage. VDDC idle holds the bench's own two 50 nA references and the probe copy of the stage beside the stage under test, so it is not the stage's own current.

| Corner | hit delay (ns) | hit high (mV) | idle bitline (mV) | hold | droop (mV) | trip (nA) | leak (nA) | trip/leak | VDDC idle (nA) |
|---|---|---|---|---|---|---|---|---|---|
| fs_cold | 65.9 | 1890 | 197.3 | 1 | 0.07 | 163.7 | 0.0259 | 6309.7 | 227 |
| sf_hot | 41.6 | 1710 | 404.1 | 1 | 0.0489 | 167.5 | 0.716 | 233.8 | 215.1 |

These rows are from the earlier keeper stage at c73fb11 and were not rerun. They do not apply to the present stage.

| Corner | hit delay (ns) | hit high (mV) | hold | droop (mV) | keeper (nA) | leak (nA) | keeper/leak | VDDC idle (nA) |
|---|---|---|---|---|---|---|---|---|
| sf_cold | 73.0 | 1890 | 1 | 0.0467 | 148.6 | 0.114 | 1302.8 | 0.116 |
| ff_hot_low | 52.6 | 1710 | 1 | 0.0717 | 913.3 | 0.596 | 1532.2 | 2.47 |
| fs_hot_low | 77.4 | 1710 | 1 | 0.0131 | 942.8 | 0.137 | 6861.6 | 6.58 |
| ss_hot | 83.9 | 1890 | 1 | 0.029 | 435.9 | 0.153 | 2854.8 | 0.176 |
| ff_cold | 47.7 | 1710 | 1 | 0.00967 | 1088.3 | 0.12 | 9036.7 | 0.154 |
| ff_hot_rc_high | 43.1 | 1710 | 1 | 0.0589 | 1175.4 | 0.618 | 1901.2 | 2.57 |
| ss_cold_rc_low | 105.6 | 1890 | 1 | 0.0284 | 241.6 | 0.0983 | 2458.3 | 0.0999 |

### bias_dc

Every row is from the earlier design at c73fb11 and was not rerun.

| Corner | IREF | sink | sink/IREF (%) | bn unit | bp unit | vrst copy | x sink |
|---|---|---|---|---|---|---|---|
| sf_cold | 49.4 | 24.4 | -1.17 | 22.7 | 23.8 | 45.0 | 72.1 |
| fs_cold | 49.8 | 24.2 | -2.86 | 25 | 25.7 | 49.5 | 78.2 |
| ff_hot_low | 50.2 | 25.2 | 0.342 | 27.0 | 26.9 | 53.6 | 86.8 |
| fs_hot_low | 50.4 | 24.9 | -0.956 | 27.3 | 27.0 | 54.1 | 86.9 |
| sf_hot | 50.0 | 25.1 | 0.511 | 25.7 | 26.1 | 51.1 | 82.9 |
| ss_hot | 49.8 | 24.7 | -0.797 | 24.8 | 25.4 | 49.1 | 79.0 |
| ff_cold | 50.0 | 24.7 | -1.37 | 26.0 | 26.5 | 51.8 | 82.5 |
| ff_hot_rc_high | 50.4 | 25.3 | 0.339 | 27.9 | 27.6 | 55.4 | 89.6 |
| ss_cold_rc_low | 49.4 | 24.0 | -2.67 | 22.7 | 23.9 | 45.0 | 71.2 |

### margin

Every row is from the earlier design at c73fb11 and was not rerun.

| Corner | x (V) | dark trip (V) | margin (mV) |
|---|---|---|---|
| sf_cold | 0.205 | 0.156 | 48.1 |
| fs_cold | 0.475 | 0.438 | 37.2 |
| ff_hot_low | 0.55 | 0.51 | 39.8 |
| fs_hot_low | 0.606 | 0.569 | 36.4 |
| sf_hot | 0.43 | 0.39 | 39.8 |
| ss_hot | 0.386 | 0.348 | 38.0 |
| ff_cold | 0.512 | 0.475 | 36.5 |
| ff_hot_rc_high | 0.647 | 0.608 | 39.2 |
| ss_cold_rc_low | 0.257 | 0.214 | 43.1 |

### read_port

These rows weigh the drawn port (M6 at L=0.5) against the present stage's trip current, on commit ccdbe6b.

| Corner | idle bitline (mV) | bitline below trip (mV) | port (uA) | trip (uA) | port/trip |
|---|---|---|---|---|---|
| sf_cold | 269.8 | 240.5 | 7.48 | 0.121 | 61.9 |
| fs_cold | 197.3 | 166.5 | 3.18 | 0.157 | 20.3 |
| fs_hot_low | 246.5 | 202.5 | 3.88 | 0.217 | 17.9 |
| sf_hot | 404.1 | 361.4 | 12.4 | 0.159 | 78.1 |

The earlier deck at c73fb11 weighed the port, with its bitline 100 mV below VDDC, against the keeper. Its remaining rows were not rerun and do not apply to the present stage.

| Corner | pixel port (uA) | bench port (uA) | keeper (uA) | port/keeper |
|---|---|---|---|---|
| ff_hot_low | 12.5 | 12.5 | 0.921 | 13.6 |
| ss_hot | 5.2 | 5.2 | 0.437 | 11.9 |
| ff_cold | 21.3 | 21.3 | 1.1 | 19.4 |
| ff_hot_rc_high | 20.9 | 20.9 | 1.19 | 17.6 |
| ss_cold_rc_low | 4.25 | 4.25 | 0.242 | 17.6 |

## Failures

None of the eight runs on the present design missed a row or either ratio. Over the corners run, the least trip current over port leakage is 233.8 (sf_hot) and the least read-port current over trip current is 17.9 (fs_hot_low), where the trip current is highest. At fs_cold the port carries 3.18 uA at the lowest idle bitline of the set, and the ratio is 20.3. The corners not rerun are open for the present stage, above all ff_hot_low and ff_hot_rc_high, where the unselected ports leaked most after sf_hot in the earlier runs, and ss_hot and ss_cold_rc_low, where the port was weakest after the fs corners.

The first sense_block runs on the cascode stage printed none for every param measure (t_hit_ns, hold_ok, leak_na and the rest), because ngspice in batch mode evaluated the .meas lines a second time after the transient, where every param measure failed. The bench now ends its control block with quit. Its DC sweep of the probe current then started on the probe's latched state at both corners, and hit never rose. The trip current now comes from a slow current ramp after a precharge of the probe. The read_port deck still finds the trip with a DC sweep, which gave a trip at all four corners run here.

From the earlier design:

- At ss_hot the slice's DC transfer alone is 2.69 LSB from its end-point line, above 2 LSB. The column's INL takes the ramp's own bow in as well, and the model bench at ss_hot (`signoff sim crossings/crossings.toml model --corner ss_hot`, run once by hand on the same tree) gives 1.00 LSB end-point and 0.80 LSB best-fit, with the model within 1 code of the transistor conversions. The INL row is met there, so this is recorded and not listed.

## Commands

The runs of the present design, each made through its log target in the Makefile:

    signoff sim -j 1 crossings/crossings.toml column --corner sf_cold --samples 0 --out build/crossings/column-sf_cold
    signoff sim -j 1 crossings/crossings.toml column --corner fs_hot_low --samples 0 --out build/crossings/column-fs_hot_low
    signoff sim -j 1 crossings/crossings.toml read_port --corner sf_cold --samples 0 --out build/crossings/read_port-sf_cold
    signoff sim -j 1 crossings/crossings.toml read_port --corner fs_cold --samples 0 --out build/crossings/read_port-fs_cold
    signoff sim -j 1 crossings/crossings.toml read_port --corner fs_hot_low --samples 0 --out build/crossings/read_port-fs_hot_low
    signoff sim -j 1 crossings/crossings.toml read_port --corner sf_hot --samples 0 --out build/crossings/read_port-sf_hot
    signoff sim -j 1 crossings/crossings.toml sense_block --corner fs_cold --samples 0 --out build/crossings/sense_block-fs_cold
    signoff sim -j 1 crossings/crossings.toml sense_block --corner sf_hot --samples 0 --out build/crossings/sense_block-sf_hot

The rows from c73fb11 were made by `make crossings` with the same command for each bench and corner.
