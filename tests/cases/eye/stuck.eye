# An output that stays high after the lead-in has no crossings
stuck 1
expect failure eye: only 0 crossings in 127 symbols
