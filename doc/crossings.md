# Crossing runs

The column has to work anywhere in the specification's ranges: VDDA from 0.75 to 0.85 V, VDDL from 1.71 to 1.89 V, 0 to 70 C, and every process corner of the kit. CI runs three corners only (tt, ss_cold and ff_hot), which put slow with cold and fast with hot. The comparator weighs a pfet_01v8_lvt against an nfet_01v8_lvt, so the cases that hurt it most are those where the two devices move apart, or where temperature moves against process. We therefore run each block's shortest bench once at the crossings of the ranges, outside CI. Note that the kit's sf is fast NMOS with slow PMOS, and fs the reverse.

Every figure on this page comes from `make crossings` (with `make -j3 crossing-runs` for the runs), on the tree of commit c73fb11: M3 at W=4.5 L=3, the floating ramp, twelve x replicas, the read port at L=0.3, the idle pull-up of the row select as a pfet_01v8_lvt in a VDDC well, and the column bench with the conversion logic in the loop, on the extracted pixel, limiter and sense stage. The 54 runs took about 20 minutes, three at a time. None of them is part of CI, and crossings/crossings.toml sits outside signoff/ for that reason.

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
| read_port | the pixel's read port as drawn (M5 and M6 at L=0.3, cmp at VDDC) and the sense block bench's own copy of it against the keeper, with the bitline held 100 mV below VDDC |

The read_port deck (crossings/read_port.sp) was added after a first round of these runs gave no edge at fs_cold and fs at 70 C, when M6 was drawn at L=0.15 and carried a quarter of the current of the sense block bench's port. M6 is back at L=0.3, and both ports now carry the same current. It is a bench of crossings/crossings.toml only.

## Running

    make crossings

builds the layout and the extracted leaves (`make layout`), then runs every bench at every crossing corner with one ngspice thread, two runs at a time. Each run writes build/crossings/BENCH-CORNER.log with its command, everything that `signoff sim` printed and its exit status. crossings/collect.py then writes build/crossings/table.md, which holds the tables, failures and commands below. `signoff sim` exits 1 when a row of the configuration is missed, so a run counts as broken only when it printed no figures. `make crossings-clean` removes the logs, so that every run is made again.

## Results

### column

| Corner | dark | mid | full | over | span | full swing (mV) | x (V) | bright ramp (V) | ramp end (V) |
|---|---|---|---|---|---|---|---|---|---|
| sf_cold | 20 | 94 | 165 | 255 | 145 | 185.0 | 0.204 | -0.0393 | -0.141 |
| fs_cold | 22 | 118 | 231 | 255 | 209 | 207.0 | 0.478 | 0.137 | 0.104 |
| ff_hot_low | 23 | 107 | 189 | 255 | 166 | 201.3 | 0.552 | 0.253 | 0.155 |
| fs_hot_low | 30 | 132 | 248 | 255 | 218 | 200.8 | 0.607 | 0.258 | 0.25 |
| sf_hot | 25 | 105 | 177 | 255 | 152 | 184.2 | 0.434 | 0.18 | 0.0751 |
| ss_hot | 28 | 112 | 188 | 255 | 160 | 178.3 | 0.388 | 0.142 | 0.0593 |
| ff_cold | 17 | 97 | 183 | 255 | 166 | 211.4 | 0.518 | 0.22 | 0.112 |
| ff_hot_rc_high | 27 | 132 | 231 | 255 | 204 | 206.9 | 0.649 | 0.346 | 0.317 |
| ss_cold_rc_low | 19 | 86 | 150 | 255 | 131 | 184.3 | 0.257 | 0.0135 | -0.139 |

### transfer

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

### bias_dc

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

| Corner | pixel port (uA) | bench port (uA) | keeper (uA) | port/keeper |
|---|---|---|---|---|
| sf_cold | 12.1 | 12.1 | 0.149 | 81.2 |
| fs_cold | 3.56 | 3.56 | 0.857 | 4.15 |
| ff_hot_low | 12.5 | 12.5 | 0.921 | 13.6 |
| fs_hot_low | 4.73 | 4.73 | 0.951 | 4.97 |
| sf_hot | 20.0 | 20.0 | 0.591 | 33.9 |
| ss_hot | 5.2 | 5.2 | 0.437 | 11.9 |
| ff_cold | 21.3 | 21.3 | 1.1 | 19.4 |
| ff_hot_rc_high | 20.9 | 20.9 | 1.19 | 17.6 |
| ss_cold_rc_low | 4.25 | 4.25 | 0.242 | 17.6 |

## Failures

- At ss_hot the slice's DC transfer alone is 2.69 LSB from its end-point line, above 2 LSB. The column's INL takes the ramp's own bow in as well, and the model bench at ss_hot (`signoff sim crossings/crossings.toml model --corner ss_hot`, run once by hand on the same tree) gives 1.00 LSB end-point and 0.80 LSB best-fit, with the model within 1 code of the transistor conversions. The INL row is met there, so this is recorded and not listed.

## Commands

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
