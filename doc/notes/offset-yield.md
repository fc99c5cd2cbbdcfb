# Offset yield at slow_cold

## Failure

The mismatch bench at slow_cold gives 35 of 40 runs within 30 mV of output offset in both ranges (`offset_yield` 0.875, schematic, `signoff run signoff/elmtaper.toml`). The row needs 38 of 40. The output offset sigma is about 21 mV in the high range and 12 mV in the low range. The common mode holds in all 40 runs.

## Cause

The units are too few for the gain. With 15, 12 and 8 units a side at about 0.6 mA/unit, the Vbe sigma of the three input pairs is about 1.6, 1.8 and 2.0 mV, so the input-referred sigma is near 3 mV and the output sigma near 20 mV at 6.3 times of gain. The CE sinks add about 8 mV at the output, because each side's 8 units sit on only 90 mV of emitter degeneration, and a sink current error reaches the load through the low emitter impedance of the CE pair.

## Fix

This is the first recorded attempt, and the row stays on the pending list. The next attempt doubles the unit counts at half the density (30, 24 and 16 units a side, near 0.3 mA/unit), which cuts the Vbe part to about 14 mV, and gives the CE sinks more units and as much degeneration as the slow_cold headroom allows. The fast_hot headroom must be checked again after that change, because each Vbe drops by about 30 mV.
