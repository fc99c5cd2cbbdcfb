# Crossing corners

The five sign-off corners of elmtaper move the MOS process, the passives and the npn13G2 together, so slow transistors always meet slow (high-ohmic) rppd and fast transistors meet fast rppd. Several figures depend on a ratio between the two families. The high-range gain is the clearest case, because the CE degeneration in the high range is Ra (rppd) in series with Rb (rppd) shunted by the sg13_hv_nmos gain switch, while the loads are rppd. Before the corners count as closed, the specification asks for the shortest bench of each block to be run once, outside CI, at the crossings that the supply range (3.3 to 3.6 V) and the temperature range (-40 to 125 C) allow.

## Corners

The corners are defined in `studies/crossings/crossings.toml`. Every corner sets vcm to 1.65 V.

| Corner | MOS | res, cap | hbt | vcc (V) | Temperature (C) |
|---|---|---|---|---|---|
| slow_cold_low | ss | wcs | wcs | 3.3 | -40 |
| fast_hot_low | ff | bcs | bcs | 3.3 | 125 |
| rwcs_tfast_cold_low | ff | wcs | bcs | 3.3 | -40 |
| rwcs_tfast_cold_high | ff | wcs | bcs | 3.6 | -40 |
| rwcs_tfast_hot_low | ff | wcs | bcs | 3.3 | 125 |
| rwcs_tfast_hot_high | ff | wcs | bcs | 3.6 | 125 |
| rbcs_tslow_cold_low | ss | bcs | wcs | 3.3 | -40 |
| rbcs_tslow_cold_high | ss | bcs | wcs | 3.6 | -40 |
| rbcs_tslow_hot_low | ss | bcs | wcs | 3.3 | 125 |
| rbcs_tslow_hot_high | ss | bcs | wcs | 3.6 | 125 |

The first two are the specification's slow and cold corner and its fast and hot corner at low supply. The other eight set the passives against the transistors in both directions, at both temperatures and both ends of the supply. In the names, `rwcs` and `rbcs` give the res and cap corner, and `tfast` and `tslow` give the transistors (MOS ff with hbt bcs, or MOS ss with hbt wcs).

## Benches

Each block is covered by the shortest bench that exercises what it does. The decks are the ones in `benches/`, unchanged.

| Block | Bench | Reason |
|---|---|---|
| core, input_termination | ac_high, ac_low | An AC sweep is the shortest run (about a second) and gives gain and bandwidth in each range. The termination sits in the signal path and sets the source impedance seen by EF1, so its corner shows in the same figures. |
| output_buffer | step_high, step_low | The buffer drives the sampler capacitance with a large signal, which only a transient shows. The 1 ns step is the shortest transient bench, and it gives the overshoot and the largest npn13G2 VCE. The low range is run too because its step has the larger overshoot. |
| cmfb | cmfb_loop | It is the only bench of the common-mode loop, an AC run of the loop opened at cmfb_ctl. |
| bias, diode_rail | powerup | Both blocks matter mainly while the supply ramps. The power-up bench checks that the output common mode comes up at 1.65 V (`startup`) and that no npn13G2 exceeds 1.5 V during the ramp (`vce_max_powerup`). |

The configuration copies the limits of the rows these benches feed from `signoff/elmtaper.limits.toml`. It needs rows because `signoff sim` prints only the first 30 figures of a bench, and the step and power-up benches print `vce_max_v` after them. The row figures are printed in full, together with the row's status. One row is added, `vce_max_low`, which holds step_low to the same 1.5 V npn13G2 limit. The power row is left out because the specification gives power at the typical corner only.

## Running the study

You run every bench at every crossing corner with:

```
make crossings
```

The target builds the netlists, the layout and the model, and then runs `studies/crossings/run.tcl studies/crossings/crossings.toml build/crossings`. The benches and rows are in `studies/crossings/study.toml`, which the crossing study and the grid study (the note on the operating-point grid) both include. Besides the shortest bench of each block named above, the study runs every other bench of `signoff/elmtaper.toml` once at each corner (mismatch at its nominal draw, power, input_match, noise, compression_high, step_tail and model), so that each shows that it finds its operating point there, and prints the stretch rows and `model_gain_high`. That makes 140 runs, six at a time with `make crossings JOBS=6` (four by default, one core each). Each run gets its own output folder under `build/crossings/runs/BENCH/CORNER`, because `signoff sim` empties and locks the folder it writes to.

The script prints one table of corner by row, marks every figure whose row `signoff sim` reports as missed with `MISS`, and lists each miss with its margin. Its last column says whether every bench found its operating point at that corner. The table is also written to `build/crossings/table.md`. The script exits with 1 when a run fails, when signoff exits with any code other than 0 or 1, or when a row is left unmeasured. A failed figure shows as `failed` in the table. A missed limit is a finding and does not change the exit code. The whole `make crossings` took 389 s with six jobs, with the layout already built.

Note that the study lives outside `signoff/`, so `make test` never runs it.


## Mending the high-range gain

Three changes of the circuit followed from the first run. Each was checked with `make crossings`, and the last table below is the present circuit.

- The switch was widened from 300 to 400 um. A 600 um switch halved the temperature drift but put about 150 fF more on the CE emitters in the low range, whose overshoot then reached 12 % at rwcs_tfast_cold_low, so 400 um was kept.
- The rppd contact resistance (35 ohm um at each end) does not follow the rppd corner, while the sheet does. The loads (8 x 4.36 um) had 6 % of their resistance in the heads, Ra (24 x 0.5 um) 29 % and Rb (4 x 0.88 um) 25 %, so the loads moved with the corner more than the degeneration did. Ra and Rb are now stripes of the same 2 um length (12 % in the heads), Ra as four parallel stripes a side.
- The CE pair was spread over 16 units a side at half the density, for the thermal tail of the step, and Ra was trimmed back to the same gain at typical. The span of the high-range gain over the crossings fell from 2.88 dB (after the first two changes) to 2.51 dB.

With one kind of device moved at a time at -40 C and 3.3 V, from the typical process (`signoff sim studies/crossings/decomposition.toml ac_high --corner NAME`, and the same for ac_low, on the circuit before the CE change), the high-range gain moved by +0.36 dB for rppd wcs, +0.05 dB for MOS ff and +0.47 dB for npn13G2 bcs. The switch no longer matters much. What remains is the npn13G2 corner, whose emitter resistance and high-injection knee no resistor in the circuit tracks.

## Present circuit

The table below was printed by `make crossings JOBS=6` on the present circuit (EF1 36, EF2 30 and CE 32 units a side, a 6-unit output buffer, Ra stripes of 12.4 um, loads of 2.2 x 7.35 um), with the core extracted from its drawn layout and the other blocks as schematics (`studies/crossings/study.toml` points the core at `build/layout/core.gds` as `signoff/elmtaper.toml` does). All 130 runs found their operating point, with the start of `benches/nodeset.inc` described in the note on operating points. The `follower_zin` bench was added to the study after this table was printed, and its ten runs are in the section below.

| corner               | gain_high (dB) | bandwidth_high (GHz) | gain_low (dB) | bandwidth_low (GHz) | function_corners (dB) | overshoot_high (%) | vce_max (V) | overshoot_low (%) | vce_max_low (V) | cmfb_phase_margin (deg) | startup (mV) | vce_max_powerup (V) | input_return_loss (dB) | noise_figure (dB) | compression_high (dB) | step_tail (%) | model_gain_high (dB) | operating point |
| -------------------- | -------------- | -------------------- | ------------- | ------------------- | --------------------- | ------------------ | ----------- | ----------------- | --------------- | ----------------------- | ------------ | ------------------- | ---------------------- | ----------------- | --------------------- | ------------- | -------------------- | --------------- |
| slow_cold_low        | 16.85438       | 18.07658             | 8.349921      | 31.93674            | 16.3324               | 0.058313           | 1.33294     | 3.06462           | 1.14618         | 83.39812                | 5.20157      | 1.40206             | 12.05458               | 7.000631          | -2.877919 MISS        | 0.157772      | 17.12435             | all 13 benches  |
| fast_hot_low         | 15.57474       | 21.07273             | 8.159841      | 32.54364            | 15.4043               | 0.234207           | 1.10713     | 3.44197           | 1.04251         | 87.12904                | 6.72678      | 1.1031              | 13.32188               | 9.214535          | -0.6994434            | -0.211891     | 15.89884             | all 13 benches  |
| rwcs_tfast_cold_low  | 17.23295       | 21.1176              | 8.5125        | 40.94952            | 16.6604               | 0.0583192          | 1.29149     | 3.52228           | 1.09267         | 81.62498                | 7.97501      | 1.40347             | 12.67597               | 6.424815          | -2.927188 MISS        | 0.202126      | 17.49472             | all 13 benches  |
| rwcs_tfast_cold_high | 17.26769       | 21.46948             | 8.52765       | 41.81266            | 16.7218               | 0.0518179          | 1.36733     | 3.0032            | 1.15116         | 77.6782                 | 6.13282      | 1.40388             | 12.67843               | 6.469064          | -2.834284 MISS        | 0.204183      | 17.53171 MISS        | all 13 benches  |
| rwcs_tfast_hot_low   | 16.18588       | 18.3904              | 8.438306      | 29.4095             | 15.9885               | 0.109194           | 1.1586      | 3.4293            | 1.039           | 89.42424                | 11.169       | 1.09049             | 12.29846               | 8.777966          | -0.9311915            | -0.310455     | 16.51913             | all 13 benches  |
| rwcs_tfast_hot_high  | 16.2045        | 18.14592             | 8.457512      | 28.64531            | 15.8838               | 0.0763704          | 1.44092     | 2.39956           | 1.33336         | 84.08081                | 4.50013      | 1.28776             | 12.30298               | 8.828541          | -1.163893 MISS        | -0.368579     | 16.54401             | all 13 benches  |
| rbcs_tslow_cold_low  | 16.25803       | 20.86939             | 8.023836      | 35.6787             | 15.8121               | 0.0382587          | 1.30688     | 3.19536           | 1.14786         | 82.90941                | 3.39741      | 1.41375             | 12.99067               | 7.397642          | -2.34731 MISS         | 0.323414      | 16.51042             | all 13 benches  |
| rbcs_tslow_cold_high | 16.28069       | 21.34265             | 8.034454      | 36.4191             | 15.8568               | 0.0325074          | 1.25793     | 2.85663           | 1.08335         | 80.47355                | 1.15261      | 1.41399             | 12.99149               | 7.43415           | -2.214543 MISS        | 0.321444      | 16.53557             | all 13 benches  |
| rbcs_tslow_hot_low   | 14.95848       | 18.13856             | 7.899591      | 26.54112            | 14.7866               | 0.42801            | 1.06297     | 3.56982           | 0.987413        | 87.6778                 | 2.90865      | 1.12461             | 12.62769               | 9.834162          | -0.6904983            | -0.240709     | 15.28617             | all 13 benches  |
| rbcs_tslow_hot_high  | 14.94913       | 18.0761              | 7.90279       | 25.99107            | 14.7658               | 0.0356892          | 1.32808     | 2.88538           | 1.28201         | 85.8395                 | 2.92879      | 1.2409              | 12.63147               | 9.885791          | -0.8685561            | -0.296556     | 15.28498             | all 13 benches  |

The binding rows all meet their limits. The high-range gain spans 14.95 to 17.27 dB, so it keeps 0.45 dB at the bottom (rbcs_tslow_hot_high) and 0.23 dB at the top (rwcs_tfast_cold_high). The settled step gain spans 14.77 to 16.72 dB, 0.27 dB over its floor at rbcs_tslow_hot_high. The least high-range bandwidth is 18.1 GHz, the largest overshoot 3.6 % (low range, rbcs_tslow_hot_low), the least phase margin 77.7 deg and the largest npn13G2 VCE 1.44 V (rwcs_tfast_hot_high, step), 60 mV under its limit.

Seven figures miss, and each is listed in `signoff/pending`:

- `compression_high` (stretch, at least -1 dB) at six corners, down to -2.93 dB at rwcs_tfast_cold_low. It misses at every cold corner and at rwcs_tfast_hot_high. The note on fast_hot headroom gives the cause (the CE current, not its headroom).
- `model_gain_high` (a project row on the model, 14.5 to 17.5 dB) at rwcs_tfast_cold_high: 17.53 dB, 0.03 dB over. The model is fitted there to transistors whose own high-range gain is 17.27 dB, and the figure is the model's gain behind its output resistance, which runs about 0.3 dB above the AC gain of the transistors at every corner.

## First run

The first run was made on the circuit of commit dc48d08 (a 300 um switch, Ra of 24 x 0.5 um and Rb of 4 x 0.88 um rppd), on the schematic netlists with estimated wire loads. The table is as `make crossings` printed it.

| corner               | gain_high (dB) | bandwidth_high (GHz) | gain_low (dB) | bandwidth_low (GHz) | function_corners (dB) | overshoot_high (%) | vce_max (V) | overshoot_low (%) | vce_max_low (V) | cmfb_phase_margin (deg) | startup (mV) | vce_max_powerup (V) |
| -------------------- | -------------- | -------------------- | ------------- | ------------------- | --------------------- | ------------------ | ----------- | ----------------- | --------------- | ----------------------- | ------------ | ------------------- |
| slow_cold_low        | 16.43993       | 21.71387             | 8.063647      | 38.79847            | 15.9947               | 0.0268123          | 1.34365     | 0.87984           | 1.1604          | 84.86778                | 5.44538      | 1.44672             |
| fast_hot_low         | 15.50058       | 29.00776             | 8.0423        | 47.14124            | 15.3423               | 0.0141141          | 1.10867     | 1.60429           | 0.951567        | 87.39734                | 7.39291      | 1.1515              |
| rwcs_tfast_cold_low  | 17.45867       | 25.52306             | 8.459596      | 50.85681            | 16.8351               | 0.0283204          | 1.32116     | 1.65683           | 1.11096         | 83.10463                | 8.89278      | 1.44248             |
| rwcs_tfast_cold_high | 17.50261 MISS  | 25.6394              | 8.477171      | 49.70321            | 16.9112               | 0.0257882          | 1.37752     | 1.20218           | 1.15098         | 81.40214                | 5.77735      | 1.44299             |
| rwcs_tfast_hot_low   | 16.34245       | 23.63403             | 8.448226      | 38.2931             | 16.1317               | 0.00980979         | 1.16765     | 1.38018           | 0.97232         | 89.00489                | 11.28        | 1.13977             |
| rwcs_tfast_hot_high  | 16.36954       | 22.72917             | 8.469472      | 35.51171            | 16.0629               | 0.0636319          | 1.45207     | 0.604914          | 1.26371         | 84.81986                | 4.52213      | 1.20567             |
| rbcs_tslow_cold_low  | 15.53558       | 26.45786             | 7.576376      | 47.70959            | 15.2188               | 0.0348142          | 1.31045     | 1.14795           | 1.16026         | 85.04686                | 3.54735      | 1.45709             |
| rbcs_tslow_cold_high | 15.56248       | 26.66393             | 7.589487      | 46.89238            | 15.2627               | 0.030986           | 1.23928     | 0.794343          | 1.0775          | 84.43832                | 0.627423     | 1.45735             |
| rbcs_tslow_hot_low   | 14.39101 MISS  | 24.55343             | 7.557721      | 37.22438            | 14.2557 MISS          | 0.0106549          | 1.07094     | 1.1916            | 0.949486        | 87.99423                | 2.9243       | 1.1767              |
| rbcs_tslow_hot_high  | 14.39353 MISS  | 23.90855             | 7.56655       | 35.08987            | 14.256 MISS           | 0.00541001         | 1.31738     | 0.541814          | 1.18527         | 86.95433                | 3.66134      | 1.17695             |

The misses, as the script listed them:

| Row | Corner | Value | Margin |
|---|---|---|---|
| gain_high | rwcs_tfast_cold_high | 17.50261 dB | 0.00261 dB over 17.5 |
| gain_high | rbcs_tslow_hot_low | 14.39101 dB | 0.109 dB under 14.5 |
| function_corners | rbcs_tslow_hot_low | 14.2557 dB | 0.2443 dB under 14.5 |
| gain_high | rbcs_tslow_hot_high | 14.39353 dB | 0.1065 dB under 14.5 |
| function_corners | rbcs_tslow_hot_high | 14.256 dB | 0.244 dB under 14.5 |

Every other figure meets its limit. The least high-range bandwidth is 21.7 GHz (slow_cold_low), the largest overshoot is 1.66 % (low range, rwcs_tfast_cold_low), the least phase margin is 81 deg and the largest common-mode error after power-up is 11.3 mV. The largest npn13G2 VCE is 1.457 V during power-up at rbcs_tslow_cold_high, which is 43 mV under the limit and the smallest margin outside the gain.

### Reading of the first run

Only the high-range gain misses, and it misses at both ends. Over the crossings it spans 14.39 to 17.50 dB, which is wider than the 3 dB window, so centering the gain alone cannot close it.

In the low range the switch is off and the degeneration is Ra plus Rb, both rppd like the loads. The rppd corner (234 to 286 ohm per square) then largely cancels in the ratio, and the low-range gain moves by only 0.88 dB between rwcs_tfast and rbcs_tslow at -40 C and 3.3 V. In the high range, Rb is shunted by the on-resistance of the gain switch, which follows the MOS corner and temperature and not the rppd corner. The loads then pass their corner nearly straight into the gain, and the switch adds its own spread on top. At -40 C and 3.3 V the high-range gain moves by 1.92 dB between the two crossings. Most of the 1 dB beyond the low range's spread is the switch, with a smaller part from the npn13G2 corner acting on the smaller high-range degeneration.

Temperature gives the same picture. From -40 to 125 C at 3.3 V, the high-range gain falls by 1.12 dB (rwcs_tfast) and 1.14 dB (rbcs_tslow), while the low-range gain moves by less than 0.02 dB. The CE current is PTAT (bias_ce), so the emitter resistance of the CE pair holds over temperature, as the flat low-range gain confirms. The fall in the high range is the switch's on-resistance rising with temperature as its mobility drops. Raising the supply from 3.3 to 3.6 V adds gate drive to the switch (its gate is at vcc in the high range) and lifts the high-range gain by at most 0.04 dB.

The upper miss therefore comes from high-ohmic loads and Ra with a fast, cold, well-driven switch (rwcs_tfast_cold_high). The lower miss comes from low-ohmic loads with a slow, hot switch (rbcs_tslow_hot). The sign-off corners never reach either case, because slow_cold pairs the slow switch with high-ohmic loads and fast_hot pairs the fast switch with low-ohmic loads, so the two effects cancel there. The settled step gain (`function_corners`) follows the AC gain about 0.14 dB lower at rbcs_tslow_hot, so it misses by 0.24 dB.

To close the crossings, the high-range degeneration must depend less on the switch. This can be done with a lower on-resistance relative to Rb (a wider switch, at the cost of capacitance on the CE emitters) or by moving more of the high-range degeneration into Ra, which tracks the loads. Either change must be checked again at these ten corners.

## Follower input resistance

`signoff sim studies/crossings/crossings.toml follower_zin` ran the follower bench at the ten crossings, core extracted. Every run found its operating point, and the row `follower_input_resistance` (at least 0 ohm) misses at every crossing, as it does at the five corners (see the note on the follower input resistance).

| Corner | EF1 (ohm) | EF2 (ohm) |
|---|---:|---:|
| slow_cold_low | -17.1 | -149.7 |
| fast_hot_low | -20.2 | -187.6 |
| rwcs_tfast_cold_low | -14.2 | -148.3 |
| rwcs_tfast_cold_high | -14.0 | -145.8 |
| rwcs_tfast_hot_low | -20.2 | -186.2 |
| rwcs_tfast_hot_high | -20.0 | -185.1 |
| rbcs_tslow_cold_low | -17.1 | -151.3 |
| rbcs_tslow_cold_high | -17.0 | -149.2 |
| rbcs_tslow_hot_low | -23.9 | -176.2 |
| rbcs_tslow_hot_high | -23.7 | -178.5 |

The worst crossing is fast_hot_low, with EF2 at -187.6 ohm, 187.6 ohm under the floor and 0.5 ohm below the worst of the five corners.
