# Column model

The column model predicts the code of a pixel from a few block runs at one corner, so that the linearity, the fixed-pattern noise, the saturation SNR and the transfer against light of the 128-row column can be read without converting every row on transistors. The equations are in `model/column_model.py`, and `benches/model_bench.py` runs the blocks and feeds them at each corner (`make sim BENCH=model CORNER=tt`, or the model bench of `signoff/dashcolumn.toml`). The pixel and the limiter are simulated as extracted from the drawn slice and every other block as its schematic, so signoff labels the figures as schematic.

## Equations

A conversion counts from the ramp release at T = 250 ns a count. The ramp, as the ramp run records it, is

    V_r(t) = V_0 - S t + e(t)

where V_0 is the level at the release, taken after the step of a few millivolts that the row select, which rises with the release, puts on the ramp, S the least-squares slope over the 256 counts and e(t) the rest, the ramp's error against a straight line. A pixel whose photodiode stands at pd switches when the ramp passes its switching level V_sw(pd), which comes from the DC transfer of the slice.

The photodiode does not stand still through the conversion. As cmp starts to rise before the crossing, the comparator lifts its own photodiode through M4, and a pixel that crosses at count n has been lifted by the kick k(n) since the ramp start. The kick comes from the converter, so the model counts it as part of the transfer. A pixel whose photodiode the exposure leaves at p when its ramp starts crosses at the first count n_x at which

    V_r(n T) = V_sw(p + k(n))

and the sensed edge follows a delay d(n_x) later. The edge time in counts and the code are

    c(p) = n_x(p) + d(n_x) / T
    code = floor(c)

A pixel whose switching level lies above V_0 has switched in the hold and reads 0, and one that the ramp never reaches, or whose edge comes after 256 counts, reads 255. Where light still falls during the conversion, its rise is added to p + k(n) in the same way (see Transfer against light).

INL is read from c over the 200 mV swing at the ramp start, from the dark level d_0 there to d_0 + 200 mV in 1 mV steps, with no light during the ramp. The end-point figure (inl_lsb, the one the INL row holds) is the largest distance of c from the straight line through its two ends, and the best-fit figure the largest distance from the least-squares line. Where the column would read 255 inside the swing, c is held at 255, so a ramp that ends early shows as nonlinearity. One LSB on the photodiode is

    q = 200 mV / (c(d_0 + 200 mV) - c(d_0))

A kick that is the same at every count only moves every code by the same amount, and one that grows in proportion to the count acts as a slightly slower ramp. Neither bends the code. A kick that grows fastest over the dark end does. That is what a row selected in the hold gave: at the start level a dark comparator already carries about half of M4's current, so part of its kick came before the ramp start and counted as input, and the kick from the ramp start grew from 4.8 mV for a dark pixel to 8.8 mV at 60 mV of swing and 11.8 mV at 240 mV (tt, model bench on commit c559321). The row is now selected at the ramp start, every pixel takes its whole kick during the ramp, and the kick grows nearly in proportion to the swing (Results).

The fixed-pattern noise of the column comes from the spread of the switching point, and the temporal noise from the comparator's input-referred noise v_n:

    FPN = sigma_sw / q,   noise = v_n / q    (LSB)

ngspice has no periodic noise analysis and its devices are silent in a transient, so v_n is an estimate from .noise and is printed as one. It is taken for a dark pixel (pd at vrst, the ramp at its switching point), the only level at which the project runs it. The saturation SNR sets the 200 mV swing against the noise at full swing: the shot noise of the photocharge, the reset noise of the photodiode node C_pd, the dark pixel's v_n and quantisation.

    SNR = 20 log10( 200 mV / sqrt( q_e * 200 mV / C_pd + k T_abs / C_pd + v_n^2 + q^2 / 12 ) )

The bench also prints the SNR with sigma_sw added, and the INL of the same column with e(t) = 0, which shows how much of the nonlinearity the ramp's own bow takes back.

## Inputs

| Term | Run | How it is taken |
|---|---|---|
| V_sw(pd) | the slice at DC with the bias, ramp and leak blocks, row 0 selected, read port off, precharge on | ramp level at which cmp crosses VDDC/2, with pd from vrst - 40 mV to vrst + 280 mV in 20 mV steps, linear between steps |
| V_0, S, e(t) | the column converting a mid-scale row and then an over-range row | the second ramp from its release, sampled every 25 ns |
| d(n_x) | the column on its own ramp, one row a slot: a dark row to start, then swings of 0, 20, 40, 60, 120, 180 and 240 mV on floating photodiodes after a real reset, lit through the conversion | edge time less the crossing, the first instant at which the ramp passes V_sw(pd) of the photodiode as it stands then; linear in n_x between runs and held beyond them |
| p_0 | the dark delay run | pd at its crossing |
| C_pd | the delay runs | photocharge of each lit row against its rise from the start of its light to just before its ramp start, less the dark rows' rise over the same time |
| sigma_sw | 128 separately drawn pixels, each with its own limiters, mismatch on, the seed of the corner header | standard deviation of the pd at which cmp crosses VDDC/2, with the ramp at the mid-scale switching level |
| v_n | the transfer deck | dark pixel: pd at vrst and the ramp at its switching point, .noise at cmp from the pd source, 10 Hz to 1 GHz, over the gain at 10 Hz, with the held ramp's own noise included |
| d_0 | the dark delay run | pd at its ramp start, read 20 ns before the clock edge that releases the ramp and selects the row |
| k(n_x) | the delay runs | rise of pd from the ramp start to the crossing, less the rise that the late light gives it on C_pd, linear in n_x between runs and held beyond them |
| top point of V_sw(pd) | the slice at DC as for V_sw, with the selected ramp line held 1 mV below the lowest level of the recorded ramp | pd at which cmp crosses VDDC/2 in a sweep from vrst + 280 mV to vrst + 400 mV, taken only where V_sw(vrst + 280 mV) still lies inside the ramp |

The light stays on through every conversion, so pd keeps rising after the ramp start. The benches give each row its swing by the ramp start with a larger current (a compressed early exposure), then keep the rate that the swing gives over a lead of 16 slots (swing / (16 x 66 us)) to the end of the read slot. For the 200 mV row that adds about 9 mV by a crossing near code 190. The comparator also lifts its own photodiode through M4 as cmp starts to rise before the crossing. The delay runs therefore find each crossing on the photodiode as it stands at that instant, which is what the comparator compares, so V_sw(pd) and d(n_x) are read against pd at the crossing. Read against pd at the ramp start, the light's rise would count as delay, and the delay runs would read 2.6 to 6.8 us at tt. What the light does not explain of the rise to the crossing is k(n_x), and the model adds it back when it converts a photodiode given at the ramp start. The runs are 20 mV apart up to 60 mV of swing, so that a kick that bends over the dark end shows. The model's delay does not come from the conversions it is compared with: only the dark row is common to a delay run and the comparison.

## Agreement with the transistors

The model's codes are compared with a column transient that converts the column bench's dark, mid-scale and full-scale rows on floating photodiodes, codes from the sensed edge. The column's rows are lit through the conversion as in the delay runs. The model is fed each row's pd at its ramp start, and the photodiode rises from there by k(n) and by the light that the column bench applies through the conversion. That light is the row's swing over a lead of 16 slots, as a current sized on the nominal 37 fF, so on the model's C_pd it adds (37 fF / C_pd) x swing / (16 x 264) a count, or 47 uV a count for the 200 mV row at 37 fF. We take that rate as the bench drives it rather than fit one to the row's record, because the record's rise to the crossing also holds the kick. error_lsb is the largest difference of the codes, and error_fraction_lsb that of the edge times in counts. The bench still prints each row's pd at the crossing (pd_mid_cross_v and so on), found on the column's own ramp as for the delay runs.

## Transfer against light

The pixel has no shutter, so light keeps charging the photodiode through its own conversion. A pixel read N rows after its reset (the lead, set by the logic's `ahead` input) has been exposed for E = 264 N + 1 counts when its ramp starts, because every reset ends at count 7 of its slot, one count before that slot's ramp start. A pixel that crosses at count n has then gathered (E + n) / E times the light it held at the ramp start, so the code is not linear in light when the lead is short.

We give the light as the swing L that it puts on the photodiode by the ramp start, and full scale is the light that gives the specification's 200 mV swing by then. The photodiode of a pixel under constant light is

    pd(n) = d_0 + L (1 + n / E) + k(n)

where d_0 is the dark level at the ramp start and k(n) the kick by a crossing at count n, as in the Equations. The crossing n_x is the first count at which V_r(n) meets V_sw(pd(n)), and c = n_x + d(n_x) / T as for a still photodiode.

The INL against light is the end-point nonlinearity of c over L from 0 to 200 mV in 1 mV steps, in LSB. A pixel that never crosses, or whose edge comes after 256 counts, reads 255, and c is held at 255 there as for the INL against pd. The end-point line then also ends at 255, so a clip shows as the distance of the flat top from that line. A lead at which any light in range reads 255 never counts as within 2 LSB.

At a short lead the rise through the conversion bows the code below its end-point line. The kick grows more slowly than the code, and at ss_cold it falls again toward full scale, so at a long lead it bows the code above the line. The INL against light is therefore least at a middle lead, and the bench prints the window of leads that hold it within 2 LSB (light_lead_min to light_lead_max, every lead in between included). If no lead holds it, both print as nan and the light run below takes the lead of least INL. At lead 127 the light adds little through the conversion, so the INL against light is close to the INL row, which reads against pd at the ramp start with the kick in the transfer.

When the lead is short, a photodiode can rise past the top transfer step (vrst + 280 mV) before it crosses. Where the switching level there still lies inside the ramp, the transfer gets one more point, the pd whose switching level is just below the ramp's lowest level, and a photodiode above it never crosses. A faulty column whose switching level never gets there below the over-range pd (400 mV above vrst) gets no transfer against light, and its light figures print as nan.

## Light run with the logic in the loop

One column transient at tt checks the transfer against light on transistors. The conversion logic runs through d_cosim with its `ahead` input wired to light_lead_min (the bench writes its own copy of the logic's drive subcircuit with those bits), and rows 0 to 2 are lit with constant currents from 1 us on. Row 0 gets full-scale light, row 1 none and row 2 mid-scale light, each sized on the model's C_pd, so the dark row is selected right after a crossing. With lead N the logic resets rows 0 onward in slots 0 onward, runs the reset pointer alone for N slots and reads row 0 in slot N. The run therefore lasts N + 3 slots and 2 us more for the last code to be strobed. It runs at tt alone because it is the longest deck of the bench. At lead 9 (commit 560f4cd) it simulated 0.80 ms of column in 84 s of CPU.

Rows above 5 are not wired in the cosimulation top, and its `others` output flags any line of those rows. It rises as soon as the reset pointer reaches row 6 in slot 6, so the bench requires it to stay low until the hold of slot 6 and to rise first inside that hold. Every wired row's sel and rwl must be high from its read slot's ramp start to the slot's end, and its rst from count 1 to count 7 of its reset slot, each edge within half a count, and each line must be low at every other time in the record. Exactly three codes must be strobed, each inside its own row's conversion.

The light of a row is its photodiode's rise over the dark row's at the ramp start. The delay runs reset their rows through bench drivers, while the logic resets them through kit buffers, and the two dark levels at the ramp start differ by several millivolts (light_dark_shift_mv). The model is therefore fed the run's own dark level, as it is fed each row's own pd at the ramp start in the comparison with the column bench, and light_error_lsb is the largest difference of the codes. light_error_own_dark_lsb gives the same difference with the model's own dark level.

In a first light run at lead 12 (tt), a model without k(n) read 6 and 5 codes below the logic's full-scale and mid-scale codes, while its dark code agreed.

## Code window under mismatch

A dark pixel whose switching level lies above V_0 has switched in the hold and reads 0, and a full-scale pixel whose edge comes at count 255 or later reads 255. The model bench gives the expected number of such pixels in a 128 x 128 array at each corner (`benches/clip.py`). The dark margin is the ramp distance from V_0 down to V_sw(p_0). The top margin runs from V_sw(p_0 + 200 mV) down to the ramp level at the count n where n + d(n)/T reaches 255. Their means come from the model's nominal column, so the reset injection and the select kick are in them. Their sigma comes from one deck of 30 separately drawn columns with mismatch on. Each column is a bias block, a ramp block, and a dark and a full-scale pixel with their own limiters, with ramp lines that follow their own x and photodiodes that follow their own vrst. The top margin also takes in the spread of the ramp sink, which sets how far each column's ramp falls.

The expected count is the normal tail below zero times 16384. It is an estimate from a normal fit to 30 samples, so a tail far beyond the samples rests on that fit alone. Copies made with m share one mismatch draw in ngspice, so the deck gives every such device mult=N as well, which draws N separate units. Each sample's margin is found by a slow transient sweep of the ramp step, because a DC sweep of this deck takes minutes, and at 0.16 mV/us the two agree within 0.1 mV.

## Results

Model figures from the whole `signoff run` of commit 558bda9 (the CI script on a fresh clone), fed at each corner by the extracted pixel and limiter with every other block as its schematic.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| INL against pd at the ramp start, end-point (LSB) | at most 2 | 0.52 | 1.45 | 0.59 |
| INL, best fit (LSB) | | 0.51 | 1.36 | 0.47 |
| INL with a straight ramp (LSB) | | 1.61 | 1.31 | 1.60 |
| Model against transistor codes (LSB) | at most 2 | 1 | 1 | 1 |
| Switching-point sigma, 128 pixels (mV) | | 8.56 | 8.81 | 8.45 |
| Fixed-pattern noise (LSB) | | 6.82 | 7.63 | 6.36 |
| Comparator noise, an estimate, dark pixel (mV) | | 0.27 | 0.26 | 0.29 |
| Saturation SNR (dB) | | 45.5 | 45.8 | 45.1 |
| Saturation SNR with FPN (dB) | | 27.3 | 27.1 | 27.4 |
| LSB on the photodiode (mV) | | 1.25 | 1.16 | 1.33 |
| Ramp slope (mV a count) | | 1.50 | 1.38 | 1.63 |
| Ramp error against a straight line, largest (mV) | | 3.04 | 2.88 | 3.28 |
| Photodiode node (fF) | | 39.1 | 41.3 | 36.8 |
| INL against light, lead 1 (LSB) | | 62.0 | 74.0 | 52.6 |
| INL against light, lead 2 (LSB) | | 18.1 | 27.2 | 20.2 |
| INL against light, lead 4 (LSB) | | 8.69 | 11.95 | 6.82 |
| INL against light, lead 8 (LSB) | | 3.61 | 5.79 | 2.70 |
| INL against light, lead 16 (LSB) | | 1.64 | 3.27 | 1.08 |
| INL against light, lead 32 (LSB) | | 0.85 | 2.26 | 0.39 |
| INL against light, lead 64 (LSB) | | 0.55 | 1.82 | 0.28 |
| INL against light, lead 127 (LSB) | | 0.42 | 1.62 | 0.42 |
| Full-scale code at leads 1, 4, 16 and 127 | | 255, 216, 190, 184 | 255, 244, 212, 204 | 255, 204, 181, 175 |
| Leads within 2 LSB | | 14 to 127 | 45 to 127 | 11 to 127 |
| Kick of the 0, 20, 40, 60, 120, 180 and 240 mV delay runs (mV) | | 7.1, 7.4, 7.8, 8.1, 9.2, 10.2, 11.0 | 5.1, 5.3, 5.5, 5.7, 5.9, 5.4, 4.2 | 10.2, 11.1, 12.0, 12.9, 15.5, 18.0, 20.4 |
| Top transfer point above vrst (mV) | | 284 | 280 | 315 |
| Dark margin, mean and sigma (mV) | | 30.9, 13.5 | 32.9, 13.5 | 39.3, 13.3 |
| Expected dark pixels at code 0 | | 177 | 121 | 26 |
| Top margin, mean and sigma (mV) | | 106.5, 22.7 | 64.8, 22.1 | 136.0, 22.3 |
| Expected full-scale pixels at code 255 | | 0.02 | 27.7 | 9e-6 |
| Start level x, sigma (mV) | | 3.96 | 4.23 | 3.72 |
| vrst, sigma (mV) | | 5.02 | 5.03 | 4.99 |

Leads from 45 to 127 hold the INL against light within 2 LSB at all three corners. The pd INL bench, which converts one drawn pixel at eleven levels with the logic in the loop, reads 0.53, 0.62 and 0.44 LSB end-point against pd at the ramp start in the same run.

The light run at tt, lead 14:

| Row | Light (mV) | Logic code | Model code |
|---|---|---|---|
| Full scale | 198.2 | 182 | 182 |
| Dark | 0 | 16 | 16 |
| Mid-scale | 101.2 | 100 | 100 |

light_error_lsb is 0, within the project's row light_agreement (2 LSB). The run's dark level lies 8.8 mV below the model's, and with its own dark level the model reads 8 codes off the logic (light_error_own_dark_lsb).
