# Headroom at fast_hot

The tightest point of the design is the CE and CB pair at fast_hot (3.6 V, 125 C, fast transistors) at the negative peak of the 100 mV step in the high range. The input common mode is vcc, so the CE emitters sit three Vbe below the supply, while the common-mode loop holds the cascode collectors at 1.65 V plus the buffer's Vbe. The CE and CB share what is left, and the vcb divider sets the split. At fast_hot the supply is highest and every Vbe is lowest, so the share is smallest there. Any change of density moves four of those Vbe drops (EF1, EF2, CE and the buffer).

The step bench prints the smallest CE and CB voltages as `vce_least_ce*` and `vce_least_cb*`. The figures below come from `signoff sim signoff/elmtaper.toml step_high --corner fast_hot` and the same at slow_cold, on the schematic with estimated wire loads, at commit 0879b49 before the core was drawn. With the core extracted, `signoff run` gives a largest VCE of 1.40 V at fast_hot. The AC gain comes from `ac_high` at the same corners.

| Quantity | fast_hot, first circuit | fast_hot, now | slow_cold, now |
|---|---|---|---|
| smallest CB collector-emitter voltage through the step | 0.289 V | 0.292 V | 0.725 V |
| smallest CE collector-emitter voltage through the step | 0.488 V | 0.488 V | 0.917 V |
| largest buffer collector-emitter voltage | 1.40 V | 1.40 V | 1.00 V |
| settled step gain | 15.3 dB | 15.5 dB | 16.1 dB |
| AC gain at 100 MHz | 15.5 dB | 15.7 dB | 16.6 dB |
| overshoot | 0.02 % | 0.002 % | 0.06 % |

The first circuit is commit dc48d08 (15, 12 and 8 units, six buffer units, vcb at 0.75 vcc). The present circuit has 16 CE units a side at half the density, three buffer units at 5 mA a side, and vcb at 0.757 vcc.

At 0.29 V the CB is in soft saturation at the peak. The settled step gain falls about 0.2 dB short of the AC gain there, and the step shows no overshoot, so the compression is small. An earlier comment in the core schematic claimed that the six CB units keep the step out of saturation, and it has been corrected.

## How the headroom was kept

Halving the density of the CE pair lowers its Vbe by about 30 mV at fast_hot and takes that from the CE. Three buffer units instead of six, at 5 mA instead of 4.5 mA a side, raise the buffer's Vbe by about 40 mV, which lifts the cascode collectors and gives the CB that much more. Moving the vcb divider from 0.75 to 0.757 vcc then hands about 25 mV of it to the CE. Both smallest voltages end at or above those of the first circuit.

Halving the density of the whole ladder as well, which the offset yield would need, takes about 120 mV from the CE at fast_hot (0.365 V in the trial recorded in the note on the offset yield). The buffer cannot give that much back, so that change was not made.

## When to look again

Recheck this table whenever the follower density, the buffer density or the divider ratio moves.
