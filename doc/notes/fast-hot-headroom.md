# Headroom at fast_hot

The tightest point of the design is the CE and CB pair at fast_hot (3.6 V, 125 C, fast transistors) at the negative peak of the 100 mV step in the high range. The figures below are from the step bench on the schematic, with the vcb divider at 0.75 vcc.

| Quantity | fast_hot | slow_cold |
|---|---|---|
| smallest CB collector-emitter voltage through the step | 0.29 V | 0.72 V |
| smallest CE collector-emitter voltage through the step | 0.49 V | 0.91 V |
| largest buffer collector-emitter voltage | 1.40 V | 1.00 V |
| largest CB collector-emitter voltage | 0.83 V | 1.34 V |
| settled step gain | 15.3 dB | 16.0 dB |
| AC gain at 100 MHz | 15.5 dB | 16.4 dB |
| overshoot | 0.02 % | 0.05 % |

At 0.29 V the CB is in soft saturation at the peak. The settled step gain falls about 0.2 dB short of the AC gain there and the step shows no overshoot, so the compression is small. Note that the margin to saturation is the first thing to recheck whenever the follower density, the buffer density or the divider ratio moves.
