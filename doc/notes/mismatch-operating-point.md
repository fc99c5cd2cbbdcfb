# Operating point of mismatch runs

## Failure

One of 40 mismatch runs at slow_cold (seed 33) stopped with "Transient op failed, timestep too small", so the whole row had no value. Gear integration, a smaller gmin and more gmin steps did not help.

## Cause

The circuit itself is sound for that draw. The DC solver does not converge from its start point, and the source and gmin stepping stall in the bias filter and PTAT loop.

## Fix

The mismatch bench no longer needs an operating point. It ramps vcc from zero in 1 us with `uic` and takes the idle outputs between 1.8 and 2 us, in each range. In `signoff run signoff/elmtaper.toml` (schematic), seed 33 at slow_cold now gives 38.1 mV of offset (the worse range) and 7.4 mV of common-mode error.
