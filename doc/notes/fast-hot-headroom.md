# Headroom at fast_hot

The tightest point of the design is the CE and CB pair at fast_hot (3.6 V, 125 C, fast transistors) at the negative peak of the 100 mV step in the high range. The input common mode is vcc, so the CE emitters sit three Vbe below the supply, while the common-mode loop holds the cascode collectors at 1.65 V plus the buffer's Vbe. The CE and CB share what is left, and the vcb divider sets the split. At fast_hot the supply is highest and every Vbe is lowest, so the share is smallest there. Any change of density moves four of those Vbe drops (EF1, EF2, CE and the buffer).

The step bench prints the smallest CE and CB voltages as `vce_least_ce*` and `vce_least_cb*`. The present figures come from `signoff sim signoff/elmtaper.toml step_high --corner fast_hot` and the same at slow_cold, with the core extracted, and the AC gain from `ac_high` at the same corners. The earlier columns were made on the schematic with estimated wire loads: the first circuit at commit dc48d08, and the circuit before the offset change at commit 0879b49.

| Quantity | fast_hot, first circuit | fast_hot, before the offset change | fast_hot, now | slow_cold, now |
|---|---|---|---|---|
| smallest CB collector-emitter voltage through the step | 0.289 V | 0.292 V | 0.271 V | 0.683 V |
| smallest CE collector-emitter voltage through the step | 0.488 V | 0.488 V | 0.360 V | 0.827 V |
| largest npn13G2 collector-emitter voltage (buffer) | 1.40 V | 1.40 V | 1.40 V | 1.33 V |
| settled step gain | 15.3 dB | 15.5 dB | 15.36 dB | 16.33 dB |
| AC gain at 100 MHz | 15.5 dB | 15.7 dB | 15.59 dB | 16.85 dB |
| overshoot | 0.02 % | 0.002 % | 0.019 % | 0.058 % |

The present circuit runs the ladder at 36 and 30 units a side, the CE pair at 32 and the buffer at 6, each at half the density or less of the circuit before, for the offset yield (see the note on the offset yield). That lowered four Vbe drops, which took 128 mV from the CE and 21 mV from the CB at the fast_hot peak. The vcb divider stays at 0.757 vcc.

At 0.27 V the CB is in soft saturation at the peak, and the settled step gain falls 0.23 dB short of the AC gain at fast_hot, against 0.5 dB at slow_cold, where the CE pair's lower PTAT current compresses the step instead. The step shows no overshoot there. The CE at 0.36 V has about 0.3 V of forward base-collector bias, short of conduction at 125 C.

## Compression

The stretch row `compression_high` compares the settled gain of a 200 mV differential step with that of the 100 mV step (`benches/compression_high.sp`). It replaces a fixed floor on the fast_hot headroom. From `signoff run signoff/elmtaper.toml`, core extracted:

| Corner | typical | slow_cold | slow_hot | fast_hot | fast_cold |
|---|---|---|---|---|---|
| gain of the 200 mV step against the 100 mV step | -1.44 dB | -2.88 dB | -0.98 dB | -0.91 dB | -2.42 dB |

At fast_hot, where headroom binds, the step keeps 0.09 dB inside the 1 dB limit. The row misses at typical and in the cold, and the cause there is current, not headroom. A 200 mV step asks each side of the CE pair for about 4.2 mA of swing (1.26 V at the outputs across the 150 ohm loads), while the PTAT CE current is 4.5 mA a side at 27 C and about 3.5 mA at -40 C, so one side nearly cuts off. The positive output swing is also held by the bleed current, which the load keeps carrying when that side's CE current falls. Meeting the row would take about 40 % more CE current in the cold, with the power, bleed range and crossing gain that come with it, so it stays printed as missed and is listed in `signoff/pending`.

A 200 mV differential step also takes the output buffer's npn13G2 to 1.60 V collector-emitter at fast_hot, because its collector sits on rail, one diode drop below vcc, and the falling output adds half the swing. That figure comes from the deck of `signoff sim signoff/elmtaper.toml step_high --corner fast_hot` (core extracted), run by hand with the step doubled. Inputs above 100 mV differential therefore lie outside the datasheet's operating conditions.

## When to look again

Recheck this table whenever the follower density, the buffer density or the divider ratio moves.
