# Common-mode loop out of range at slow_hot

## Failure

In the first cut the output common mode sat at 1.74 to 1.78 V at slow_hot and fast_hot, far outside the 60 mV window, while typical was in range.

## Cause

Two limits met. The PMOS mirror of the cmfb pair was sized at W/L = 2, and at slow_hot its diode needed about 2.6 V of source-gate voltage for the tail current, so the sense transistor fell into triode and the loop gain vanished. Separately, the bleed sinks were first too wide and then too narrow. When they were wide, cmfb_ctl sat near 1.1 V, where the reference transistor of the pair leaves saturation. When they were narrow, cmfb_ctl hit the top rail at fast_hot before the bleed current was large enough.

## Fix

The PMOS loads are now 16/2 um and the tail 1 um wide (100 uA), and the bleed sinks are 14/0.5 um, so cmfb_ctl stays between about 1.5 and 2.3 V over the corners. The load resistor was cut from 200 to 150 ohm, so the CE current at slow_hot leaves at least 0.5 mA of bleed. The loop now holds the common mode within 7 mV at every corner (`startup`), with 31 dB of loop gain and 82 to 89 degrees of phase margin (`cmfb_loop`, schematic).
