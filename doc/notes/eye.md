# Eye diagram at 20 GBd

elmtaper passes a broadband signal from the mixer to the ADC samplers, and its bandwidth rows only judge the magnitude of its AC response. The eye study drives the amplifier with a random NRZ pattern and measures how far the eye at the samplers stays open, in both ranges. It runs the Verilog-A model at two corners and the transistors, with the extracted core, at typical.

The specification gives no symbol rate. The study uses 20 GBd NRZ, whose Nyquist frequency is the 10 GHz of the high-range bandwidth row, so a channel that just meets that row is asked to carry its own Nyquist rate.

## Stimulus and loads

The decks use the fixture of the step benches (`benches/fixture.inc`) unchanged. Each input is driven from a 50 ohm source to vcc, and each output carries its ADC sampler (100 fF cap_cmim to ground and 500 ohm rsil to vcm). Each source is a PWL voltage that the script writes from the pattern into `build/eye/prbs7.inc`, because trnoise cannot be seeded.

| Item | Value |
|---|---|
| Pattern | PRBS7 (x^7 + x^6 + 1), register seeded with 0x7f |
| Symbol rate | 20 GBd, unit interval 50 ps |
| Level at the pins | ±50 mV differential, a swing of 100 mV as in the step benches |
| Edges | 15 ps linear ramps from the start of each symbol |
| Lead-in | low from 0 to 1 ns, high from 1 to 2 ns |
| Symbols after the lead-in | the last 8 symbols of the period, the 127 measured symbols from 2.4 ns, then 4 more |
| Run | 8.95 ns, time step at most 0.5 ps |

The eight symbols ahead of the window give the measured symbols the history of a repeating pattern rather than the end of the lead-in.

## Measurement

The measurement is `studies/eye/measure.tcl`, and it reads the differential output `v(outp) - v(outn)` that the deck writes with `wrdata`.

- The settled low and high levels are the means of the output over the last 300 ps of each lead-in level. The settled swing is their difference, and the threshold lies halfway between them.
- Every threshold crossing in the 127-symbol window is folded into one unit interval. The eye width is the widest gap between the folded crossings, and the sampling instant is the middle of that gap.
- Every symbol is sampled at that instant. The samples are matched to the sent symbols at the whole-symbol lag (up to 8) that correlates best, and the eye height is the lowest sample of a sent one less the highest sample of a sent zero.

Height is given as a share of the settled swing and width as a share of the unit interval. Overshoot outside the inner eye does not reduce the height, while a symbol that lands on the wrong side of the threshold gives a height of zero or below. A missing or unreadable waveform, a run that ends before the window, fewer than 32 crossings, or an output whose correlation with the sent symbols is under a quarter of the half swing stops the study with an error.

The cases in `tests/cases/eye/` check the measurement on raised-cosine NRZ waveforms with a known opening. They include edges shifted by rising and falling direction, pinched levels and jittered edges in either half of the window, a flipped symbol, an inverted and a stuck output, and missing, garbled and truncated files. `make unit-test` runs them through `tests/run_eye.tcl`.

## Running the study

You need gnuplot (`apt-get install gnuplot-nox` on Debian) in addition to the tools of the project. Neither command is part of CI.

| Command | What it runs | Time |
|---|---|---|
| `make eye` | the model bench at the five corners, then the model in both ranges at typical and at the corner of least high-range bandwidth | about 85 s |
| `make eye-transistors` | the model bench at typical, the model in the high range, and the transistors with the extracted core in the high range, at typical | about 2 minutes |

The model decks take the fitted parameters that `signoff sim signoff/elmtaper.toml model --corner NAME` prints, and the corner of least bandwidth is the one with the lowest `bw_h_ghz` of the model bench, which is the high-range bandwidth of the transistors. The transistors run through `signoff sim studies/eye/eye.toml eye_high --corner typical`, whose deck is `studies/eye/eye_high.sp` and whose post script `studies/eye/post.tcl` prints the figures. Results, logs and the PNG of every case are written to `build/eye/`, and `make eye` copies the typical high-range eye to `doc/img/eye_high_typical.png`.

Three details of the model runs differ from the transistor run. The model is integrated with Gear, because the fit parks unused poles near 10 THz, where trapezoidal steps ring and the run crawls (at typical the two methods agree to 0.01 %). The fixture's `.nodeset` lines name nets inside the transistor netlist, so the model decks copy the fixture without them. The model bench prints no value for v_range_width, tau_cm, r_term and r_out, so these keep the defaults of `model/elmtaper.va`.

## Results

The model bench gave these high-range bandwidths on transistors, so slow_hot is the corner of least bandwidth.

| Corner | bw_h_ghz (GHz) | bw_l_ghz (GHz) |
|---|---:|---:|
| typical | 20.34 | 34.32 |
| slow_cold | 18.08 | 31.94 |
| slow_hot | 15.89 | 23.94 |
| fast_hot | 20.81 | 31.66 |
| fast_cold | 25.03 | 46.83 |

| Command | Netlist | Range | Corner | Height (% of swing) | Width (% of UI) | Swing (mV) | Sampling delay (ps) |
|---|---|---|---|---:|---:|---:|---:|
| `make eye` | model | high | typical | 99.11 | 99.98 | 659.0 | 19.1 |
| `make eye` | model | low | typical | 99.95 | 99.96 | 259.6 | 15.6 |
| `make eye` | model | high | slow_hot | 97.49 | 99.90 | 611.3 | 22.6 |
| `make eye` | model | low | slow_hot | 99.90 | 99.89 | 260.6 | 17.6 |
| `make eye-transistors` | model | high | typical | 99.11 | 99.98 | 659.0 | 19.1 |
| `make eye-transistors` | extracted transistors | high | typical | 99.40 | 99.97 | 653.5 | 28.8 |

The sampling delay is the time from the middle of a sent symbol at the source to the sampling instant. The swing is the settled differential output for the 100 mV input swing.

At 20 GBd the eye is open to within 2.6 % in height and 0.2 % in width in every case, so the amplifier's settling leaves little intersymbol interference at the centre of the eye. The least height is 97.5 %, in the high range at slow_hot, the corner of least bandwidth (15.9 GHz). In the high range at typical the model and the extracted transistors agree within 0.3 points in height and 0.01 points in width, and the model's swing is 0.8 % larger. The model has no pure delay, so its eye arrives about 10 ps earlier than that of the transistors. These figures are from `make eye` and `make eye-transistors` on the circuit with EF1 36, EF2 30 and CE 32 units a side and the core extracted.

In the low range the extracted transistors overshoot a step by at most 3.4 % (`overshoot_low` of `signoff run`), and the ringing has died out by the sampling instant.

![Eye of the model, high range, typical](../img/eye_high_typical.png)
