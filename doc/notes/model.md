# Behavioural model

`model/elmtaper.va` is a Verilog-A model of the whole amplifier. Its module `elmtaper` has the pins of the subcircuit in the same order, so it can take the place of `netlist/elmtaper.spice` in any bench. `make model` compiles it with OpenVAF into `build/model/elmtaper.osdi`, which ngspice loads with an `osdi` line in its `.spiceinit` (or `pre_osdi` in a `.control` block). The model is continuous time only. Each filter is built from internal nodes and `ddt`, because OpenVAF compiles `cross`, `timer`, `transition`, `idtmod`, `absdelay` and the Laplace filters but gives wrong results with them.

| Pin | Model |
|---|---|
| inp, inn | `r_term` from each input to vcc |
| outp, outn | common mode plus or minus half the differential signal, each behind `r_out` |
| gain_high | range select, blended around half of V(vcc, gnd) |
| vcm | reference that the output common mode follows |
| iref | `r_iref` to gnd |
| vcc, gnd | `i_supply` from vcc to gnd |

## Equations

The differential input v_in = V(inp) - V(inn) drives one transfer for each range:

```
H(s) = gain (1 + s/wz) / ((1 + s/wp1) (1 + s/wp2) (1 + s/(q w0) + s^2/w0^2))
       * (1 + tail / (1 + s tau_tail)) / (1 + tail)
```

with w = 2 pi f for each frequency parameter. The second line is a slow thermal doublet. It equals 1 at DC, so `gain` stays the DC gain, and falls to 1 / (1 + tail) above 1 / (2 pi tau_tail). A negative tail makes the gain rise with frequency.

The two ranges' outputs are blended by

```
select = 1 / (1 + exp(-(V(gain_high, gnd) - V(vcc, gnd)/2) / v_range_width))
v_diff = select * v_h + (1 - select) * v_l
```

The output common mode v_cm follows V(vcm, gnd) through a first-order loop, v_cm + tau_cm dv_cm/dt = V(vcm, gnd). Each output is v_cm + v_diff/2 (outp) or v_cm - v_diff/2 (outn) behind `r_out`, so the gains are open-circuit gains. With the ADC sampler (500 ohm to vcm) the loaded gain is lower by 500 / 517.5, or 0.30 dB.

| Parameter | Meaning | Default | Unit |
|---|---|---:|---|
| gain_h, gain_l | DC gain behind r_out | 6.71, 2.66 | V/V |
| fp1_h, fp1_l | first real pole | 102e9, 31.7e9 | Hz |
| fp2_h, fp2_l | second real pole | 102e9, 31.7e9 | Hz |
| f0_h, f0_l | natural frequency of the pole pair | 34.7e9, 43.9e9 | Hz |
| q_h, q_l | quality factor of the pair | 0.572, 0.664 | |
| fz_h, fz_l | real zero | 436e9, 10.6e9 | Hz |
| tail_h, tail_l | size of the thermal doublet | -0.0022, 0.0085 | |
| tau_tail | time constant of the doublet, shared by both ranges | 11e-9 | s |
| v_range_width | width of the range blend | 0.1 | V |
| tau_cm | time constant of the common-mode loop | 10e-9 | s |
| r_term | input termination | 50 | ohm |
| r_out | output resistance | 17.5 | ohm |
| i_supply | supply current | 57e-3 | A |
| r_iref | iref pin to gnd | 15.3e3 | ohm |

The defaults are the fit at typical. `r_out` is a round figure from an AC study of the output impedance at typical, which gave 17.3 ohm at 100 MHz with the sampler in parallel (about 17.9 ohm for the buffer alone). `tau_cm` is 1 / (2 pi f) at the 15.5 MHz crossover that `cmfb_loop` measures at typical. `v_range_width` and `r_term` are not fitted.

## The fit

`model/fit.tcl` is sourced and provides its procedures in the namespace `fit`. `fit::read_response` reads an ngspice `wrdata` file of one complex vector (frequency, real, imaginary). It fails on a missing file, a line that is not three finite numbers, fewer than 20 points, frequencies that do not rise, or a sweep of less than two decades. `fit::fit` then fits one range:

1. The start takes the gain from the lowest point and places the poles from the -3 dB point f3 against that point (fp1 = f3, fp2 = 3 f3, f0 = 2 f3, q = 0.7).
2. The shape (gain, fp1, fp2, f0, q, fz) is fitted on the points up to where the response falls 10 dB below its lowest-frequency gain. The zero starts at f3/4, f3/2, f3 and 4 f3, with the poles as above and again at half those frequencies. The eight starts converge to different minima on a peaking range, and the fit goes on from the one with the lowest cost.
3. Levenberg-Marquardt minimises the complex log error ln(H_model / H_data) at every point, whose real part is the magnitude error (in nepers) and whose imaginary part the phase error (in radians). Frequencies, gain, q and tau are moved as logarithms, within fixed bounds. The Jacobian comes from forward differences.
4. A pure delay is fitted with the shape and is printed, but the model leaves it out. The transistors show 1.8 to 3.6 ps of excess phase, which no minimum-phase H(s) can follow. In trials without the delay term the fit traded magnitude for phase, and the low-range bandwidth came out as much as 10 % low.
5. Where the gain changes by more than 0.005 dB over the first decade, the doublet (gain, tail and tau) is fitted on the points below f3/20. It alternates twice with the shape fit. tau is held between 1/(2 pi 100 f_lowest) and 1/(2 pi f_lowest), 0.16 to 16 ns for a sweep from 10 MHz, so that it can neither trade against the gain below the sweep nor stand in for a pole.
6. A fit fails when 400 iterations do not settle. A fit has settled when an accepted step lowers the cost by less than 1e-5 of itself or by less than 1e-9 for each residual, or when no damping finds a lower cost.

The fitted fp1 and fp2 are sorted so that fp1 is the lower. A zero above about 300 GHz means that the range shows none. A pole and the zero at nearly the same frequency cancel, as at slow_cold in the high range.

## The model bench

The command bench `model` (`tclsh benches/model.tcl`) runs once for each corner in the folder that signoff gives it. It:

1. sweeps both ranges on the transistors from 10 MHz to 100 GHz, with `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST`, `netlist/elmtaper.spice` and `benches/fixture.inc`, and the measurement of `benches/meas/ac.inc` with a `wrdata` of the response from the input pins to the outputs added after the sweep (`transistors_high.txt`, `transistors_low.txt`);
2. reads the supply current and the iref voltage from an operating point before the high-range sweep;
3. takes `r_out` (17.5 ohm) and the sampler load (500 ohm, 100 fF) out of both responses, which leaves the transfer behind `r_out`;
4. fits both ranges, then fits again the range with the smaller tail with the other range's tau_tail held;
5. writes a `.spiceinit` that loads the kit's libraries and `build/model/elmtaper.osdi`, and measures the model in the same fixture with the same sources and samplers and `benches/meas/ac.inc` as it stands. The fixture's `.nodeset` is dropped from the model's copy, because it names nodes inside the transistor netlist.

It exits non-zero when a simulation, a measure, a file or a fit fails. It prints:

| Figure | Meaning |
|---|---|
| gain_h_db, gain_l_db | fitted DC gain behind r_out |
| fp1_h_ghz, fp2_h_ghz, f0_h_ghz, fz_h_ghz (and _l_) | fitted poles, pair and zero |
| q_h, q_l | fitted quality factor |
| tail_h_pct, tail_l_pct | fitted doublet size |
| tau_tail_ns | shared doublet time constant |
| delay_h_ps, delay_l_ps | fitted pure delay, left out of the model |
| fit_h_rms_db, fit_h_rms_deg (and _l_) | rms error of the fit over its band |
| i_supply_ma, r_iref_kohm | supply current and iref voltage over 100 uA |
| bw_h_ghz, bw_l_ghz | -3 dB bandwidth of the transistors |
| bw_h_model_ghz, bw_l_model_ghz | -3 dB bandwidth of the model |
| bw_error_pct | larger magnitude of the two ranges' bandwidth errors |

The row `model_bandwidth` holds `bw_error_pct` to the specification's 10 %. The project row `model_gain_high` holds `gain_h_db` to the specification's high-range gain window, 14.5 to 17.5 dB.

You run the model and its tests with:

```
make model
signoff sim signoff/elmtaper.toml model --corner typical
tclsh tests/run_fit.tcl
```

`tests/run_fit.tcl` is part of `make unit-test`. It writes synthetic responses from the model equation with known poles, zero, pair, tail and delay and checks that the fit recovers every parameter to 1 %. It also checks the -3 dB point of a single pole, the removal of the sampler load, the bandwidth error with the model above and below, and the worse of two errors in both orders. A missing file, a garbled file (tests/cases/fit/garbled.txt), a truncated file, a short file, an empty list of errors and a fit held to two iterations must fail.

## Results

The figures below are from the model fitted to the transistor run with the core extracted from its drawn layout (EF1 36, EF2 30 and CE 32 units a side) and the other five blocks as schematics. They come from the `model` bench of `signoff run signoff/elmtaper.toml`, the run that the README's table gives, in which every row held but `follower_input_resistance` and which ended SIGNOFF OPEN. They are copied from each corner's `command.log` under `build/signoff/elmtaper/spec/model`.

High range:

| Corner | gain_h_db | fp1_h_ghz | fp2_h_ghz | f0_h_ghz | q_h | fz_h_ghz | tail_h_pct | delay_h_ps | fit_h_rms_db |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| typical | 16.67 | 25.1 | 10000.0 | 31.5 | 0.598 | 36.9 | -0.10 | 4.91 | 0.009 |
| slow_cold | 17.12 | 20.2 | 10000.0 | 27.5 | 0.578 | 25.4 | -0.36 | 5.52 | 0.008 |
| slow_hot | 15.96 | 19.6 | 4456.4 | 23.6 | 0.630 | 33.2 | 0.41 | 6.99 | 0.011 |
| fast_hot | 15.92 | 25.7 | 10000.0 | 31.7 | 0.619 | 40.9 | 0.33 | 4.67 | 0.010 |
| fast_cold | 16.97 | 20.9 | 10000.0 | 38.3 | 0.543 | 21.8 | -0.67 | 3.57 | 0.010 |

Low range:

| Corner | gain_l_db | fp1_l_ghz | fp2_l_ghz | f0_l_ghz | q_l | fz_l_ghz | tail_l_pct | delay_l_ps | fit_l_rms_db |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| typical | 8.60 | 21.8 | 10000.0 | 35.7 | 0.626 | 18.3 | 0.21 | 5.05 | 0.059 |
| slow_cold | 8.69 | 10000.0 | 10000.0 | 31.8 | 0.692 | 83.7 | 0.16 | 6.75 | 0.071 |
| slow_hot | 8.56 | 10000.0 | 10000.0 | 24.8 | 0.676 | 97.2 | 0.48 | 8.62 | 0.055 |
| fast_hot | 8.51 | 10000.0 | 10000.0 | 33.8 | 0.673 | 129.4 | 0.30 | 5.74 | 0.055 |
| fast_cold | 8.54 | 41.0 | 10000.0 | 45.5 | 0.577 | 25.5 | -0.12 | 3.63 | 0.067 |

Shared parameters and bandwidths:

| Corner | tau_tail_ns | i_supply_ma | r_iref_kohm | bw_h_ghz | bw_h_model_ghz | bw_l_ghz | bw_l_model_ghz | bw_error_pct |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| typical | 10.12 | 57.66 | 15.29 | 20.34 | 20.22 | 34.32 | 33.42 | 2.63 |
| slow_cold | 11.08 | 51.50 | 15.18 | 18.08 | 17.88 | 31.94 | 30.99 | 2.96 |
| slow_hot | 11.28 | 56.06 | 17.84 | 15.89 | 15.74 | 23.94 | 23.27 | 2.77 |
| fast_hot | 11.25 | 64.23 | 15.84 | 20.81 | 20.83 | 31.66 | 31.35 | 0.96 |
| fast_cold | 11.24 | 58.83 | 13.25 | 25.03 | 25.13 | 46.83 | 46.25 | 1.23 |


A pole at 10000 GHz is the upper bound of the fit and means that the range shows no such pole; the pole pair and the zero then carry the shape. The largest bandwidth error is 2.96 %, at slow_cold, and the model's high-range gain spans 15.92 to 17.12 dB. The figures follow the drawn core, so they move when the layout does.

## Planted fault

The fault `widlar_resistor_long` (`tests/faults/widlar_resistor_long.patch`) draws the Widlar resistor RW of the bias block 18.2 um long instead of 1.82 um. bias_ce then sits low, the CE sinks carry about a fifth of their current, and the fitted high-range gain falls to 9.0 to 10.3 dB over the five corners, which `model_gain_high` catches. The fault is planted in the bias block because the core is simulated from its layout, where a change to `xschem/core.sch` would not reach the simulation. You check it with `signoff run signoff/elmtaper.toml --only faults`.

## What the model leaves out

- The pure delay of 1.8 to 3.6 ps, because OpenVAF has no working `absdelay`. Timing against another path must add it.
- Any frequency dependence of the output impedance. With a load other than the ADC sampler the response is approximate, since the fit took out `r_out` and the sampler's load alone.
- Every large-signal effect. The model is linear at any amplitude, with no headroom, compression, slewing or limits on the output common mode.
- Noise, offset and mismatch.
- Common-mode gain and any conversion between common and differential mode. The common-mode loop is an ideal first-order follower.
- Input capacitance and return loss. The input is its termination alone.
- Supply and reference dependence. i_supply is a constant current and r_iref a plain resistor, so the gain does not follow vcc or iref, and nothing models start-up.
- The real range switch. The blend sits at half the supply, while the gain switch turns on at its NMOS threshold.
- The thermal response below 10 MHz and any spread of thermal time constants, which a single doublet cannot follow.
- Temperature and corner dependence, except through a fit at each corner.
