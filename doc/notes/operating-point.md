# Operating points

## Failure

Three crossing runs of commit 88c1f61 found no operating point, and after the ladder and CE change the noise bench found none at typical (`signoff sim signoff/elmtaper.toml noise --corner typical`, core extracted). Each log starts with "The temperature limiting function received NaN" in the first iteration, and then dynamic gmin, true gmin and source stepping all fail.

## Cause

The message comes from the limiter on the thermal node of the self-heating npn13G2 (the kit's VBIC card, level 9, with `rth` set by `selft`). At the start of every operating point, ngspice puts each VBIC device at the same state whatever its node voltages are: Vbe at the device's critical voltage, the base-collector junction reversed by the same amount, and no heating. The next Newton iterate of the thermal node is then the linearised power times `rth`, taken from that state and not from the bias, and it can leave the range of the limiter.

Which device brings it was found on the operating point of the noise deck at typical, run alone, by switching self-heating off (`selft=0`) on halves of the 290 npn13G2 of the design until one was left (`/tmp` decks, not kept):

- With the nodesets of commit c674486 (references, bias cell, outputs and cascode bases only), a single unit of the CE pair with self-heating on, all others off, brings the NaN. The CE nodes (e2, s, x) then start at 0 V.
- With the ladder and cascode nodes held near their bias as well, a single EF1 unit brings it. So any one device far enough from the initial state does, and there is no single culprit to mend in the circuit.
- With self-heating off everywhere, no NaN appears.

The NaN alone is not fatal: the limiter sets the step to zero and goes on, and most runs then converge in dynamic gmin stepping. What failed was the plain Newton attempt that ngspice makes first. When it meets the NaN it can end in a state from which every later stepping method fails. The same deck with its sources written as voltage sources instead of controlled sources converged, which shows how close to the edge each run was.

## Fix

Both in `benches/nodeset.inc`, so every bench that needs an operating point gets them at every corner, with the configuration's own solver settings:

- The follower and cascode nodes are held near their bias as well (e1 at vdd - 0.82 V, e2 at vdd - 1.64 V, the CE emitters and switch nodes at vdd - 2.44 V, the CB emitters at 0.757 vdd - 0.88 V), so that the first iterates stay small.
- `.option noopiter` skips the plain Newton attempt and starts from dynamic gmin stepping, which recovers from the NaN; true gmin and source stepping stay as fall-backs.

The noise bench at typical now converges and gives 7.92 dB; the other twelve benches at typical give the same figures as before to the printed digits (`signoff sim ... --corner typical --samples 0`, one folder a bench).

## Coverage

- Five sign-off corners: every bench, `signoff run signoff/elmtaper.toml`.
- Crossings: all 130 runs of `make crossings` (13 benches at 10 corners) found their operating point; the table is in the note on crossings. At rbcs_tslow_cold_high (ss, bcs passives, wcs npn13G2, 3.6 V, -40 C) dynamic gmin stepping failed in ten benches and true gmin stepping then converged; every other corner converged in dynamic gmin stepping.
- Grid: `make grid` runs the same 13 benches on 27 points (tt, ss and ff, each with its own passives and npn13G2, at 3.3, 3.45 and 3.6 V and at -40, 27 and 125 C), from `studies/grid/grid.toml`, and prints a table like `make crossings`. Its result on the present circuit is not in this note yet, and `grid_convergence` stays in `signoff/pending` until it is.

The power-up and mismatch benches start from zero with `uic` and need no operating point.
