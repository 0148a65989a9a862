# Crossing runs

The column has to work anywhere in the specification's ranges: VDDA from 0.75 to 0.85 V, VDDL from 1.71 to 1.89 V, 0 to 70 C, and every process corner of the kit. CI runs three corners only (tt, ss_cold and ff_hot), which put slow with cold and fast with hot. The comparator weighs a pfet_01v8_lvt against an nfet_01v8_lvt, so the cases that hurt it most are those where the two devices move apart, or where temperature moves against process. We therefore run each block's shortest bench once at the crossings of the ranges, outside CI. Note that the kit's sf is fast NMOS with slow PMOS, and fs the reverse.

Every figure on this page comes from `make crossings`, run on main at commit 8106ae4 (the slice with M3 at W=4.5 L=3, extracted pixel, limiter and sense stage). The 54 runs took about 9 minutes, two at a time. None of them is part of CI, and crossings/crossings.toml sits outside signoff/ for that reason.

## Crossing corners

crossings/crossings.toml includes signoff/dashcolumn.toml, so every bench, cell and layout key is the same as in CI, and adds one corner for each crossing. VDDL sits at 1.89 V where the level shifter has its hardest case (slow NMOS at low VDDA, cold) and at 1.71 V where the keeper and header have theirs (hot). The skew corners use the kit's nominal resistors and capacitors, the slow and fast corners carry high and low passives as in CI, and two corners swap the passives against the transistors.

| Corner | Process | VDDA (V) | Temperature (C) | Resistors and capacitors | VDDL (V) | Case |
|---|---|---|---|---|---|---|
| sf_cold | sf | 0.75 | 0 | nominal | 1.89 | slow PMOS and cold, the ramp's lowest bright crossing |
| fs_cold | fs | 0.75 | 0 | nominal | 1.89 | the level shifter's hardest case |
| ff_hot_low | ff | 0.75 | 70 | low | 1.71 | fast and hot at the low supply |
| fs_hot_low | fs | 0.75 | 70 | nominal | 1.71 | fast PMOS and hot at the low supply |
| sf_hot | sf | 0.85 | 70 | nominal | 1.71 | the keeper's hardest case |
| ss_hot | ss | 0.75 | 70 | high | 1.89 | slow transistors, hot |
| ff_cold | ff | 0.85 | 0 | low | 1.71 | fast transistors, cold |
| ff_hot_rc_high | ff | 0.85 | 70 | high | 1.71 | ff_hot with the MIM high, the slowest ramp |
| ss_cold_rc_low | ss | 0.75 | 0 | low | 1.89 | ss_cold with the MIM low, the fastest ramp |

## Benches

| Bench | What it shows |
|---|---|
| column | the whole column converts a dark, a mid-scale, a full-scale and an over-range row, and prints the codes, the span, x, the ramp at the bright crossing and the ramp end |
| transfer | the slice's DC switching level on the ramp against pd in 20 mV steps, and its nonlinearity in LSB of the corner's own ramp |
| sense_block | the sense stage alone: hit delay, level shifter output, bitline hold over a whole row and the keeper against the read-port leakage |
| bias_dc | the reference currents of the bias block into replicas of their loads (nA) |
| margin | the ramp distance from x down to a dark pixel's switching level, one run without mismatch |
| read_port | the pixel's read port (M5 L=0.3, M6 L=0.15, cmp at VDDC) and the sense block bench's stand-in port (both at L=0.3) against the keeper, with the bitline held 100 mV below VDDC |

The read_port deck (crossings/read_port.sp) was added after the first fs_cold column run gave no edge, to compare the drawn read port with the one in the sense block bench. It is a bench of crossings/crossings.toml only.

## Running

    make crossings

builds the layout and the extracted leaves (`make layout`), then runs every bench at every crossing corner with one ngspice thread, two runs at a time. Each run writes build/crossings/BENCH-CORNER.log with its command, everything that `signoff sim` printed and its exit status. crossings/collect.py then writes build/crossings/table.md, which holds the tables, failures and commands below. `signoff sim` exits 1 when a row of the configuration is missed, so a run counts as broken only when it printed no figures. `make crossings-clean` removes the logs, so that every run is made again.

## Results

The tables below were written by crossings/collect.py from the logs. Codes are counts of the 4 MHz clock, 255 means no edge, and every figure is on the extracted pixel, limiter and sense stage with the rest of the column as schematic.

#### column

| Corner | dark | mid | full | over | span | full swing (mV) | x (V) | bright ramp (V) | ramp end (V) |
|---|---|---|---|---|---|---|---|---|---|
| sf_cold | 52 | 124 | 187 | 255 | 135 | 186.7 | 0.226 | -0.036 | -0.135 |
| fs_cold | 255 | 255 | 255 | 255 | 0 | 209.6 | 0.501 | none | 0.0743 |
| ff_hot_low | 40 | 112 | 183 | 255 | 143 | 202.6 | 0.579 | 0.25 | 0.121 |
| fs_hot_low | 255 | 255 | 255 | 255 | 0 | 202.3 | 0.636 | none | 0.221 |
| sf_hot | 45 | 114 | 176 | 255 | 131 | 185.3 | 0.462 | 0.183 | 0.0523 |
| ss_hot | 57 | 136 | 217 | 255 | 160 | 179.9 | 0.419 | 0.108 | 0.0504 |
| ff_cold | 31 | 103 | 173 | 255 | 142 | 213.9 | 0.539 | 0.219 | 0.0708 |
| ff_hot_rc_high | 46 | 134 | 217 | 255 | 171 | 208.1 | 0.677 | 0.346 | 0.289 |
| ss_cold_rc_low | 45 | 112 | 180 | 255 | 135 | 186.5 | 0.281 | -0.0165 | -0.15 |

#### transfer

| Corner | span | end-point (LSB) | best-fit (LSB) | LSB (mV) | x (V) | vrst (V) |
|---|---|---|---|---|---|---|
| sf_cold | 123.2 | 0.672 | 0.489 | 1.94 | 0.226 | 0.432 |
| fs_cold | 125.9 | 0.944 | 0.646 | 1.94 | 0.501 | 0.508 |
| ff_hot_low | 118.6 | 0.616 | 0.392 | 2.07 | 0.576 | 0.396 |
| fs_hot_low | 130.2 | 1.32 | 0.86 | 1.85 | 0.636 | 0.464 |
| sf_hot | 122.2 | 1.5 | 0.95 | 1.86 | 0.458 | 0.389 |
| ss_hot | 130.6 | 2.18 | 1.34 | 1.71 | 0.418 | 0.454 |
| ff_cold | 117.2 | 0.335 | 0.27 | 2.12 | 0.531 | 0.445 |
| ff_hot_rc_high | 143.2 | 0.771 | 0.493 | 1.71 | 0.673 | 0.398 |
| ss_cold_rc_low | 108.2 | 1.45 | 1.05 | 2.11 | 0.281 | 0.498 |

#### sense_block

| Corner | hit delay (ns) | hit high (mV) | hold | droop (mV) | keeper (nA) | leak (nA) | keeper/leak | VDDC idle (nA) |
|---|---|---|---|---|---|---|---|---|
| sf_cold | 73.0 | 1890 | 1 | 0.0467 | 148.6 | 0.114 | 1302.8 | 0.116 |
| fs_cold | 105.4 | 1890 | 1 | 0.01 | 850.8 | 0.0979 | 8688.2 | 0.294 |
| ff_hot_low | 52.6 | 1710 | 1 | 0.0717 | 913.3 | 0.596 | 1532.2 | 2.47 |
| fs_hot_low | 77.4 | 1710 | 1 | 0.0131 | 942.8 | 0.137 | 6861.6 | 6.58 |
| sf_hot | 46.2 | 1710 | 1 | 0.149 | 588.3 | 0.92 | 639.5 | 0.975 |
| ss_hot | 83.9 | 1890 | 1 | 0.029 | 435.9 | 0.153 | 2854.8 | 0.176 |
| ff_cold | 47.7 | 1710 | 1 | 0.00967 | 1088.3 | 0.12 | 9036.7 | 0.154 |
| ff_hot_rc_high | 43.1 | 1710 | 1 | 0.0589 | 1175.4 | 0.618 | 1901.2 | 2.57 |
| ss_cold_rc_low | 105.6 | 1890 | 1 | 0.0284 | 241.6 | 0.0983 | 2458.3 | 0.0999 |

#### bias_dc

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

#### margin

| Corner | x (V) | dark trip (V) | margin (mV) |
|---|---|---|---|
| sf_cold | 0.226 | 0.158 | 68.6 |
| fs_cold | 0.501 | 0.438 | 63.0 |
| ff_hot_low | 0.576 | 0.51 | 65.6 |
| fs_hot_low | 0.636 | 0.57 | 65.5 |
| sf_hot | 0.458 | 0.39 | 67.4 |
| ss_hot | 0.418 | 0.348 | 70.0 |
| ff_cold | 0.531 | 0.475 | 55.7 |
| ff_hot_rc_high | 0.673 | 0.608 | 65.2 |
| ss_cold_rc_low | 0.281 | 0.214 | 67.0 |

#### read_port

| Corner | pixel port (uA) | bench port (uA) | keeper (uA) | port/keeper |
|---|---|---|---|---|
| sf_cold | 18.8 | 12.1 | 0.149 | 126.6 |
| fs_cold | 0.787 | 3.56 | 0.857 | 0.918 |
| ff_hot_low | 16.0 | 12.5 | 0.921 | 17.4 |
| fs_hot_low | 1.77 | 4.73 | 0.951 | 1.86 |
| sf_hot | 32.7 | 20.0 | 0.591 | 55.3 |
| ss_hot | 2.97 | 5.2 | 0.437 | 6.79 |
| ff_cold | 31.4 | 21.3 | 1.1 | 28.5 |
| ff_hot_rc_high | 31.0 | 20.9 | 1.19 | 26.1 |
| ss_cold_rc_low | 1.69 | 4.25 | 0.242 | 6.99 |

## Failures

The column converts at seven of the nine crossings with a span of 131 to 171 codes, no over-range edge and a dark code of 31 or more. The sense stage holds the bitline at every crossing with a keeper at least 640 times the read-port leakage (sf_hot), and its level shifter drives hit to VDDL at every crossing, fs_cold included. Every dark margin is positive, 55.7 mV at least (ff_cold). The following were found.

- At fs_cold no row gives an edge in the column, so every code reads 255 and the span is 0. The comparator itself switches (transfer and margin benches), but the selected pixel's read port carries 0.79 uA against the keeper's 0.86 uA with the bitline 100 mV below VDDC (read_port bench), so the bitline never falls to the sense trip.
- At fs_hot_low no row gives an edge in the column either, and the span is 0. Here the read port starts at 1.86 times the keeper's current, but the bitline settles where the two meet, which is above the sense stage's trip of 0.25 V (sense_block bench).
- At ss_hot the slice's DC transfer has an end-point nonlinearity of 2.18 LSB, above the 2 LSB of the INL row. The best-fit figure is 1.34 LSB.

The read port is weak at fs because the kit's nfet_01v8_lvt at W=0.42 L=0.15 (the drawn M6) carries under a quarter of the L=0.3 device's current there: 0.79 against 3.56 uA at fs_cold (read_port bench). The sense block bench models the port with M6 at L=0.3, so it passes at fs_cold while the column fails. No circuit was changed for these runs.

Two figures above were read from the runs' waveforms rather than from printed figures. The lowest bitline level of each conversion was read from column.dat in build/crossings/column-CORNER/spec/column/CORNER: for the dark row 0.661 V at fs_cold and 0.558 V at fs_hot_low. A copy of the fs_cold column deck, with the dark pixel's cmp and read-port node added to its saved vectors and run in ngspice by hand, showed cmp at 0.747 V and the read-port node within 5 mV of the bitline at 0.663 V, so M5 is fully on and M6 alone sets the current.

Other figures to note, none of which misses a row:

- At sf_cold and ss_cold_rc_low the ramp crosses the bright pixel below ground (-36 and -17 mV) and ends at -135 and -150 mV. The floating ramp is meant to allow this, and these two crossings have the least ramp headroom of all.
- The column bench's photocurrents are the same at every corner, so the full-scale swing at the ramp start moves from 180 mV (ss_hot) to 214 mV (ff_cold). The spans above are for those swings, not for exactly 200 mV.
- The slice's transfer span (108 to 143 codes) is not the column's span. It is the DC trip range for 200 mV divided by the LSB that the transfer bench measures on its own ramp.

## Commands

Every run, in the order that make starts them:

    signoff sim -j 1 crossings/crossings.toml column --corner sf_cold --samples 0 --out build/crossings/column-sf_cold
    signoff sim -j 1 crossings/crossings.toml column --corner fs_cold --samples 0 --out build/crossings/column-fs_cold
    signoff sim -j 1 crossings/crossings.toml column --corner ff_hot_low --samples 0 --out build/crossings/column-ff_hot_low
    signoff sim -j 1 crossings/crossings.toml column --corner fs_hot_low --samples 0 --out build/crossings/column-fs_hot_low
    signoff sim -j 1 crossings/crossings.toml column --corner sf_hot --samples 0 --out build/crossings/column-sf_hot
    signoff sim -j 1 crossings/crossings.toml column --corner ss_hot --samples 0 --out build/crossings/column-ss_hot
    signoff sim -j 1 crossings/crossings.toml column --corner ff_cold --samples 0 --out build/crossings/column-ff_cold
    signoff sim -j 1 crossings/crossings.toml column --corner ff_hot_rc_high --samples 0 --out build/crossings/column-ff_hot_rc_high
    signoff sim -j 1 crossings/crossings.toml column --corner ss_cold_rc_low --samples 0 --out build/crossings/column-ss_cold_rc_low
    signoff sim -j 1 crossings/crossings.toml transfer --corner sf_cold --samples 0 --out build/crossings/transfer-sf_cold
    signoff sim -j 1 crossings/crossings.toml transfer --corner fs_cold --samples 0 --out build/crossings/transfer-fs_cold
    signoff sim -j 1 crossings/crossings.toml transfer --corner ff_hot_low --samples 0 --out build/crossings/transfer-ff_hot_low
    signoff sim -j 1 crossings/crossings.toml transfer --corner fs_hot_low --samples 0 --out build/crossings/transfer-fs_hot_low
    signoff sim -j 1 crossings/crossings.toml transfer --corner sf_hot --samples 0 --out build/crossings/transfer-sf_hot
    signoff sim -j 1 crossings/crossings.toml transfer --corner ss_hot --samples 0 --out build/crossings/transfer-ss_hot
    signoff sim -j 1 crossings/crossings.toml transfer --corner ff_cold --samples 0 --out build/crossings/transfer-ff_cold
    signoff sim -j 1 crossings/crossings.toml transfer --corner ff_hot_rc_high --samples 0 --out build/crossings/transfer-ff_hot_rc_high
    signoff sim -j 1 crossings/crossings.toml transfer --corner ss_cold_rc_low --samples 0 --out build/crossings/transfer-ss_cold_rc_low
    signoff sim -j 1 crossings/crossings.toml sense_block --corner sf_cold --samples 0 --out build/crossings/sense_block-sf_cold
    signoff sim -j 1 crossings/crossings.toml sense_block --corner fs_cold --samples 0 --out build/crossings/sense_block-fs_cold
    signoff sim -j 1 crossings/crossings.toml sense_block --corner ff_hot_low --samples 0 --out build/crossings/sense_block-ff_hot_low
    signoff sim -j 1 crossings/crossings.toml sense_block --corner fs_hot_low --samples 0 --out build/crossings/sense_block-fs_hot_low
    signoff sim -j 1 crossings/crossings.toml sense_block --corner sf_hot --samples 0 --out build/crossings/sense_block-sf_hot
    signoff sim -j 1 crossings/crossings.toml sense_block --corner ss_hot --samples 0 --out build/crossings/sense_block-ss_hot
    signoff sim -j 1 crossings/crossings.toml sense_block --corner ff_cold --samples 0 --out build/crossings/sense_block-ff_cold
    signoff sim -j 1 crossings/crossings.toml sense_block --corner ff_hot_rc_high --samples 0 --out build/crossings/sense_block-ff_hot_rc_high
    signoff sim -j 1 crossings/crossings.toml sense_block --corner ss_cold_rc_low --samples 0 --out build/crossings/sense_block-ss_cold_rc_low
    signoff sim -j 1 crossings/crossings.toml bias_dc --corner sf_cold --samples 0 --out build/crossings/bias_dc-sf_cold
    signoff sim -j 1 crossings/crossings.toml bias_dc --corner fs_cold --samples 0 --out build/crossings/bias_dc-fs_cold
    signoff sim -j 1 crossings/crossings.toml bias_dc --corner ff_hot_low --samples 0 --out build/crossings/bias_dc-ff_hot_low
    signoff sim -j 1 crossings/crossings.toml bias_dc --corner fs_hot_low --samples 0 --out build/crossings/bias_dc-fs_hot_low
    signoff sim -j 1 crossings/crossings.toml bias_dc --corner sf_hot --samples 0 --out build/crossings/bias_dc-sf_hot
    signoff sim -j 1 crossings/crossings.toml bias_dc --corner ss_hot --samples 0 --out build/crossings/bias_dc-ss_hot
    signoff sim -j 1 crossings/crossings.toml bias_dc --corner ff_cold --samples 0 --out build/crossings/bias_dc-ff_cold
    signoff sim -j 1 crossings/crossings.toml bias_dc --corner ff_hot_rc_high --samples 0 --out build/crossings/bias_dc-ff_hot_rc_high
    signoff sim -j 1 crossings/crossings.toml bias_dc --corner ss_cold_rc_low --samples 0 --out build/crossings/bias_dc-ss_cold_rc_low
    signoff sim -j 1 crossings/crossings.toml margin --corner sf_cold --samples 0 --out build/crossings/margin-sf_cold
    signoff sim -j 1 crossings/crossings.toml margin --corner fs_cold --samples 0 --out build/crossings/margin-fs_cold
    signoff sim -j 1 crossings/crossings.toml margin --corner ff_hot_low --samples 0 --out build/crossings/margin-ff_hot_low
    signoff sim -j 1 crossings/crossings.toml margin --corner fs_hot_low --samples 0 --out build/crossings/margin-fs_hot_low
    signoff sim -j 1 crossings/crossings.toml margin --corner sf_hot --samples 0 --out build/crossings/margin-sf_hot
    signoff sim -j 1 crossings/crossings.toml margin --corner ss_hot --samples 0 --out build/crossings/margin-ss_hot
    signoff sim -j 1 crossings/crossings.toml margin --corner ff_cold --samples 0 --out build/crossings/margin-ff_cold
    signoff sim -j 1 crossings/crossings.toml margin --corner ff_hot_rc_high --samples 0 --out build/crossings/margin-ff_hot_rc_high
    signoff sim -j 1 crossings/crossings.toml margin --corner ss_cold_rc_low --samples 0 --out build/crossings/margin-ss_cold_rc_low
    signoff sim -j 1 crossings/crossings.toml read_port --corner sf_cold --samples 0 --out build/crossings/read_port-sf_cold
    signoff sim -j 1 crossings/crossings.toml read_port --corner fs_cold --samples 0 --out build/crossings/read_port-fs_cold
    signoff sim -j 1 crossings/crossings.toml read_port --corner ff_hot_low --samples 0 --out build/crossings/read_port-ff_hot_low
    signoff sim -j 1 crossings/crossings.toml read_port --corner fs_hot_low --samples 0 --out build/crossings/read_port-fs_hot_low
    signoff sim -j 1 crossings/crossings.toml read_port --corner sf_hot --samples 0 --out build/crossings/read_port-sf_hot
    signoff sim -j 1 crossings/crossings.toml read_port --corner ss_hot --samples 0 --out build/crossings/read_port-ss_hot
    signoff sim -j 1 crossings/crossings.toml read_port --corner ff_cold --samples 0 --out build/crossings/read_port-ff_cold
    signoff sim -j 1 crossings/crossings.toml read_port --corner ff_hot_rc_high --samples 0 --out build/crossings/read_port-ff_hot_rc_high
    signoff sim -j 1 crossings/crossings.toml read_port --corner ss_cold_rc_low --samples 0 --out build/crossings/read_port-ss_cold_rc_low
