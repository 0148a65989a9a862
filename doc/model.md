# Column model

The column model predicts the code of a pixel from a few block runs at one corner, so that the linearity, the fixed-pattern noise and the saturation SNR of the 128-row column can be read without converting every row on transistors. The equations are in `model/column_model.py`, and `benches/model_bench.py` runs the blocks and feeds them at each corner (`make sim BENCH=model CORNER=tt`, or the model bench of `signoff/dashcolumn.toml`). The pixel and the limiter are simulated as extracted from the drawn slice and every other block as its schematic, so signoff labels the figures as schematic.

## Equations

A conversion counts from the ramp release at T = 250 ns a count. The ramp, as the ramp run records it, is

    V_r(t) = V_0 - S t + e(t)

where V_0 is the level at the release, S the least-squares slope over the 256 counts and e(t) the rest, the ramp's error against a straight line. A pixel whose photodiode sits at pd switches when the ramp passes its switching level V_sw(pd), which comes from the DC transfer of the slice. The ramp reaches that level after

    n_x(pd) = t_x / T,   where V_r(t_x) = V_sw(pd)

counts, and the sensed edge follows a delay d(n_x) later. The edge time in counts and the code are

    c(pd) = n_x(pd) + d(n_x) / T
    code  = floor(c)

A pixel whose switching level lies above V_0 has switched in the hold and reads 0, and one that the ramp never reaches, or whose edge comes after 256 counts, reads 255.

INL is read from c over the 200 mV swing, from the dark level p_0 to p_0 + 200 mV in 1 mV steps. The end-point figure (inl_lsb, the one the INL row holds) is the largest distance of c from the straight line through its two ends, and the best-fit figure the largest distance from the least-squares line. Where the column would read 255 inside the swing, c is held at 255, so a ramp that ends early shows as nonlinearity. One LSB on the photodiode is

    q = 200 mV / (c(p_0 + 200 mV) - c(p_0))

The fixed-pattern noise of the column comes from the spread of the switching point, and the temporal noise from the comparator's input-referred noise v_n:

    FPN = sigma_sw / q,   noise = v_n / q    (LSB)

ngspice has no periodic noise analysis and its devices are silent in a transient, so v_n is an estimate from .noise and is printed as one. The saturation SNR sets the 200 mV swing against the noise at full swing: the shot noise of the photocharge, the reset noise of the photodiode node C_pd, v_n and quantisation.

    SNR = 20 log10( 200 mV / sqrt( q_e * 200 mV / C_pd + k T_abs / C_pd + v_n^2 + q^2 / 12 ) )

The bench also prints the SNR with sigma_sw added, and the INL of the same column with e(t) = 0, which shows how much of the nonlinearity the ramp's own bow takes back.

## Inputs

| Term | Run | How it is taken |
|---|---|---|
| V_sw(pd) | the slice at DC with the bias, ramp and leak blocks, row 0 selected, read port off, precharge on | ramp level at which cmp crosses VDDC/2, with pd from vrst - 40 mV to vrst + 280 mV in 20 mV steps, linear between steps |
| V_0, S, e(t) | the column converting a mid-scale row and then an over-range row | the second ramp from its release, sampled every 25 ns |
| d(n_x) | the column with its ramp generator taken out and a copy of the recorded ramp driven in through 10 kOhm; a dark row to start, then swings of 0, 60, 120, 180 and 240 mV on floating photodiodes after a real reset, lit through the conversion | edge time less the crossing, the first instant at which the ramp passes V_sw(pd) of the photodiode as it stands then; linear in n_x between runs and held beyond them |
| p_0 | the dark delay run | pd at its crossing |
| C_pd | the delay runs | photocharge of the lit rows against their rise, just before the first row select |
| sigma_sw | 128 separately drawn pixels, each with its own limiters, mismatch on, the seed of the corner header | standard deviation of the pd at which cmp crosses VDDC/2, with the ramp at the mid-scale switching level |
| v_n | the transfer deck | .noise at cmp from the pd source, 10 Hz to 1 GHz, over the gain at 10 Hz, with the held ramp's own noise included |

Each delay run's ramp falls to the recorded ramp's end level before its row is deselected, because that is where a column leaves the ramp line of a row it has just read.

The light stays on through every conversion, so pd keeps rising after the ramp start. The benches give each row its swing by the ramp start with a larger current (a compressed early exposure), then keep the rate that the swing gives over a lead of 16 slots (swing / (16 x 66 us)) to the end of the read slot. For the 200 mV row that adds about 9 mV by a crossing near code 190. The comparator also lifts its own photodiode through M4 as cmp starts to rise before the crossing. The model's pd is therefore the photodiode at the crossing, which is what the comparator compares, and the INL is read against it. Taking pd at the ramp start instead puts the light's rise into d(n_x), and the delay runs then read 2.6 to 6.8 us at tt. The model's delay does not come from the conversions it is compared with: only the dark row is common to a delay run and the comparison.

## Agreement with the transistors

The model's codes are compared with a column transient that converts the column bench's dark, mid-scale and full-scale rows on floating photodiodes, codes from the sensed edge. The column's rows are lit through the conversion as in the delay runs. The model is fed with each row's pd at its crossing, found on the column's own ramp as for the delay runs, and error_lsb is the largest difference of the codes.

## Results

Model figures from the whole `signoff run` of commit b4b92cc (the CI script on a fresh clone), fed at each corner by the extracted pixel and limiter with every other block as its schematic.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| INL, end-point (LSB) | at most 2 | 0.55 | 1.75 | 0.53 |
| INL, best fit (LSB) | | 0.49 | 1.67 | 0.34 |
| INL with a straight ramp (LSB) | | 1.75 | 1.16 | 1.56 |
| Model against transistor codes (LSB) | at most 2 | 1 | 1 | 0 |
| Switching-point sigma, 128 pixels (mV) | | 8.58 | 8.81 | 8.49 |
| Fixed-pattern noise (LSB) | | 6.80 | 7.77 | 6.20 |
| Comparator noise, an estimate (mV) | | 0.27 | 0.25 | 0.28 |
| Saturation SNR (dB) | | 45.3 | 45.6 | 44.9 |
| Saturation SNR with FPN (dB) | | 27.3 | 27.1 | 27.4 |
| LSB on the photodiode (mV) | | 1.26 | 1.13 | 1.37 |
| Ramp slope (mV a count) | | 1.48 | 1.35 | 1.62 |
| Ramp error against a straight line, largest (mV) | | 3.23 | 3.76 | 3.37 |
| Photodiode node (fF) | | 36.8 | 39.0 | 34.5 |
