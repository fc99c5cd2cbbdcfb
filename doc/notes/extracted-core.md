# The core after extraction

The schematic of the core carried estimated wire loads of 4 to 10 fF a net. The first extraction of the drawn core showed far more on four kinds of node, and two rows moved. Each case below was found with `signoff run` on the extracted core and mended in the layout. The figures are wiring capacitance from the extracted netlist, to every other net, coupling included.

## Collectors (cn, cp)

**Failure.** The high-range bandwidth fell from 19.5 GHz on the schematic to 10.3 GHz at slow_hot, 3 % above its limit.

**Cause.** Wide Metal3 and Metal4 buses gathered the six CB collectors of each side along the row and took their 9 mA to one load. They put 39 fF on cn and 41 fF on cp, 20 fF of it between the two, which counts twice for a differential signal. Removing only those capacitors from the extracted netlist brought the bandwidth back to 22 GHz.

**Fix.** Each load became six rppd stripes, one straight above each CB unit, so that no collector current runs along the row, and a 0.2 um line joins each side's collectors. This brought cn and cp down to 12 fF each, with 0.9 fF between them, and the bandwidth up to 18.4 GHz at slow_hot.

## CE emitters and degeneration (sp, sn, mp, mn)

**Failure.** The low-range step overshot by 26 % at typical, against 10 % allowed (4.6 % at worst on the schematic).

**Cause.** About 95 fF on each of sp, sn, mp and mn, 52 fF of it between mp and mn inside the 400 um switch and 25 fF between sp and sn along their buses. In the low range that capacitance shunts the degeneration and puts a zero in the band. Scaling it to 20 % in the extracted netlist gave 5.9 %.

**Fix.** Each sink feeds the CE units above it through a short strap, so no wide emitter bus is needed. The switch keeps its drain contacts in the lower half of each finger and its source contacts in the upper half, with no metal over the strips. This brought sp and sn down to about 50 fF each and mp and mn to about 25 fF, with 1.5 and 4 fF between the two of a pair, and the overshoot to 6.8 % at typical.

## Shorted dummies

**Failure.** With the core extracted, the operating point of a few benches at fast_hot and slow_hot did not converge, and every mismatch run stopped at its first time point.

**Cause.** A dummy unit with all its terminals on one net leaves its internal base and emitter nodes held only by gmin, and ngspice reported the matrix singular there. Removing the dummies from the extracted netlist made every case converge. The mismatch runs stopped for a second reason: the `.nodeset` that had been added to the fixture for the operating point is taken as initial conditions by a run with `uic`.

**Fix.** The solver takes gmin=1e-11 and rshunt=1e12, which leave every figure unchanged to five digits. A gminfactor of 3, set earlier for one fast_hot operating point of the schematic, made every operating point at one crossing corner (rbcs_tslow_cold_high) fail with the core extracted, and it was dropped. Without it, every case above converges. The nodeset moved to `benches/nodeset.inc`, which only the benches that need an operating point include.
