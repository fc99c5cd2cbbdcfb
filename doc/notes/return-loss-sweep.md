# Return-loss sweep ended short of 8 GHz

## Failure

The return-loss measurement first swept `ac dec 40 10meg 8g`. Its test case of 100 ohm with 100 fF across the input, whose worst point is 8 GHz (12.26 dB), read 12.73 dB in `tclsh tests/run_meas.tcl`.

## Cause

A decade sweep stops at the last grid point below its end frequency, which was 7.55 GHz, so the top of the band was never simulated.

## Fix

The sweep is now linear in 10 MHz steps from 10 MHz to exactly 8 GHz, and the test case passes.
