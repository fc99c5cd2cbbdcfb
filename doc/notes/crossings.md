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

The target netlists the schematics and then runs `studies/crossings/run.tcl`. The script calls `signoff sim studies/crossings/crossings.toml BENCH --corner CORNER` for each of the 60 pairs, two at a time. Each pair gets its own output folder under `build/crossings/runs/BENCH/CORNER`, because `signoff sim` empties and locks the folder it writes to. You can pass a job count from 1 to 4 (`tclsh studies/crossings/run.tcl 4`) when the machine is otherwise idle.

The script prints one table of corner by row, marks every figure whose row `signoff sim` reports as missed with `MISS`, and lists each miss with its margin. The table is also written to `build/crossings/table.md`. The script exits with 1 when a run fails, when signoff exits with any code other than 0 or 1, or when a row is left unmeasured. A failed figure shows as `failed` in the table. A missed limit is a finding and does not change the exit code. The whole `make crossings` took 98 s with two jobs and 55 s with four, with the netlists already built.

Note that the study lives outside `signoff/`, so `make test` never runs it.


## Mending the high-range gain

Three changes of the circuit followed from the first run. Each was checked with `make crossings`, and the last table below is the present circuit.

- The switch was widened from 300 to 400 um. A 600 um switch halved the temperature drift but put about 150 fF more on the CE emitters in the low range, whose overshoot then reached 12 % at rwcs_tfast_cold_low, so 400 um was kept.
- The rppd contact resistance (35 ohm um at each end) does not follow the rppd corner, while the sheet does. The loads (8 x 4.36 um) had 6 % of their resistance in the heads, Ra (24 x 0.5 um) 29 % and Rb (4 x 0.88 um) 25 %, so the loads moved with the corner more than the degeneration did. Ra and Rb are now stripes of the same 2 um length (12 % in the heads), Ra as four parallel stripes a side.
- The CE pair was spread over 16 units a side at half the density, for the thermal tail of the step, and Ra was trimmed back to the same gain at typical. The span of the high-range gain over the crossings fell from 2.88 dB (after the first two changes) to 2.51 dB.

With one kind of device moved at a time at -40 C and 3.3 V, from the typical process (`signoff sim studies/crossings/decomposition.toml ac_high --corner NAME`, and the same for ac_low, on the circuit before the CE change), the high-range gain moved by +0.36 dB for rppd wcs, +0.05 dB for MOS ff and +0.47 dB for npn13G2 bcs. The switch no longer matters much. What remains is the npn13G2 corner, whose emitter resistance and high-injection knee no resistor in the circuit tracks.

## Present circuit

The table below was printed by `make crossings` on the present circuit, with the core extracted from its drawn layout and the other blocks as schematics (`studies/crossings/crossings.toml` points the core at `build/layout/core.gds` as `signoff/elmtaper.toml` does). Three of the 60 runs found no operating point (step_high at rwcs_tfast_hot_low, cmfb_loop at rwcs_tfast_hot_high, ac_low at rbcs_tslow_hot_high). Their cells, marked (a), come from the run just before it, which differed only in the solver's gminfactor (3 instead of the default) and failed on all five operating-point benches at rbcs_tslow_cold_high instead. Where both runs converged they agree to five digits. The failing runs stay open in `signoff/pending`.

| corner | gain_high (dB) | bandwidth_high (GHz) | gain_low (dB) | bandwidth_low (GHz) | function_corners (dB) | overshoot_high (%) | vce_max (V) | overshoot_low (%) | vce_max_low (V) | cmfb_phase_margin (deg) | startup (mV) | vce_max_powerup (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| slow_cold_low | 16.58349 | 20.30708 | 8.129375 | 37.8278 | 16.0322 | 0.138659 | 1.368 | 6.7491 | 1.19182 | 84.41395 | 6.2812 | 1.40476 |
| fast_hot_low | 15.57495 | 25.45909 | 8.069909 | 43.29791 | 15.3954 | 0.321033 | 1.10927 | 6.53669 | 0.954617 | 88.28408 | 8.63508 | 1.12628 |
| rwcs_tfast_cold_low | 17.23034 | 24.57562 | 8.431889 | 50.37871 | 16.6293 | 0.0990895 | 1.32247 | 8.04104 | 1.12913 | 82.3446 | 8.68081 | 1.4145 |
| rwcs_tfast_cold_high | 17.2678 | 24.76657 | 8.447634 | 50.91009 | 16.6951 | 0.0689566 | 1.36745 | 7.2115 | 1.15615 | 78.01 | 6.50253 | 1.41492 |
| rwcs_tfast_hot_low | 16.24331 | 21.97495 | 8.372233 | 38.63068 | 16.0305 (a) | 0.295573 (a) | 1.16421 (a) | 7.20111 | 0.977646 | 93.20635 | 14.331 | 1.11298 |
| rwcs_tfast_hot_high | 16.26832 | 21.53117 | 8.39242 | 37.81391 | 15.9874 | 0.0234022 | 1.44798 | 5.823 | 1.26566 | 84.27747 (a) | 5.30794 | 1.17882 |
| rbcs_tslow_cold_low | 15.86886 | 23.52607 | 7.742657 | 42.55544 | 15.4437 | 0.0723755 | 1.34062 | 6.22394 | 1.19103 | 83.77576 | 4.47345 | 1.41783 |
| rbcs_tslow_cold_high | 15.89546 | 23.83197 | 7.755399 | 42.99952 | 15.4997 | 0.0110892 | 1.24689 | 5.58778 | 1.08365 | 80.80633 | 1.84516 | 1.41804 |
| rbcs_tslow_hot_low | 14.76128 | 21.32225 | 7.687739 | 33.91401 | 14.5871 | 0.475924 | 1.10384 | 6.04512 | 0.980436 | 88.79556 | 5.24421 | 1.14309 |
| rbcs_tslow_hot_high | 14.76534 | 21.31062 | 7.696504 (a) | 33.67026 (a) | 14.5969 | 0.265643 | 1.32576 | 5.11551 | 1.1892 | 85.84484 | 1.51251 | 1.14329 |

Every figure meets its limit. The high-range gain spans 14.76 to 17.27 dB and the settled step gain 14.59 to 16.70 dB, so the closest margin is 0.09 dB at rbcs_tslow_hot. The largest overshoot is 8.0 % (low range, rwcs_tfast_cold_low), the least phase margin 78 deg, and the largest npn13G2 VCE 1.45 V (rwcs_tfast_hot_high, step).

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
