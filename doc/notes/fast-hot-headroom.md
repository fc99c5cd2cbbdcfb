# Headroom at fast_hot

The tightest point of the design is the CE and CB pair at fast_hot (3.6 V, 125 C, fast transistors) at the negative peak of the 100 mV step in the high range. The figures below come from `signoff sim signoff/elmtaper.toml step_high --corner fast_hot` and the same at slow_cold, on the schematic, with the vcb divider at 0.75 vcc. The AC gain comes from the `ac_high` bench at the same corners. The step bench prints the smallest CE and CB voltages as `vce_least_ce*` and `vce_least_cb*`.

| Quantity | fast_hot | slow_cold |
|---|---|---|
| smallest CB collector-emitter voltage through the step | 0.29 V | 0.72 V |
| smallest CE collector-emitter voltage through the step | 0.49 V | 0.91 V |
| largest buffer collector-emitter voltage | 1.40 V | 1.00 V |
| largest CB collector-emitter voltage | 0.83 V | 1.34 V |
| settled step gain | 15.3 dB | 16.0 dB |
| AC gain at 100 MHz | 15.5 dB | 16.4 dB |
| overshoot | 0.02 % | 0.03 % |

At 0.29 V the CB is in soft saturation at the peak. The settled step gain falls about 0.2 dB short of the AC gain there and the step shows no overshoot, so the compression is small. Note that the margin to saturation is the first thing to recheck whenever the follower density, the buffer density or the divider ratio moves.
