# Core layout

The ladder and cascode core is drawn in Magic by three short Tcl scripts behind `make layout`:

| Script | Cell | Contents |
|---|---|---|
| `layout/pcells.py` | | the kit's KLayout PCells of the core (nmosHV sinks, bleed sinks and switch, rppd Ra, Rb, sink resistors and loads), written as GDS under `build/layout/pcells`, with the switch's contacts split as described below |
| `layout/core_ladder.tcl` | `core_ladder` | EF1 and EF2 with their sinks, 140 x 80.26 um |
| `layout/core_cascode.tcl` | `core_cascode` | CE, CE sinks, Ra, Rb and the switch, CB, bleed sinks and loads, 140 x 87 um |
| `layout/core.tcl` | `core` | both halves, the straps across the 4 um gap between them, and the ports |

The npn13G2 units and ptap1 ties are the kit's cells from `sg13g2_pr.gds`, read after `gds readonly true`. Every unit sits at a pitch of 5.8 x 6.21 um, where neighbours share their p+ rings. `make picture` renders `doc/img/core_layout.png` from the GDS with the kit's layer colours.

![core layout](../img/core_layout.png)

## Matching

The p and n halves mirror each other about the vertical axis, the p side on the left.

- EF1 is six rows of 12 units, EF2 two rows of 16 and two of 14, the CE four rows of 16, the CE sinks one row of 16 and the CB one row of 12. Every row is interleaved in common-centroid order with a dummy unit at each end. The EF rows alternate ABBA and BAAB. The sink row and all four CE rows run ABBA, so each of their columns belongs to one side, and a sink sits right under the four CE units whose current it takes. The CB row runs A B A B B B A A A B A B, which is common-centroid and maps p onto n when mirrored, so both collector lines have the same length.
- The p and n centroids of every pair coincide exactly. Each row holds as many units of one side as of the other, and the rows of 12 and 16 read the same backwards, so both centroids of such a row lie on the axis. A row of 14 puts the p centroid 0.41 um left of the axis, and the row of 14 above it puts it as far right.
- An ABBA row maps A onto A when it is mirrored, so the two sides' base and emitter tracks in a shared row lie at two heights. Alternate rows (in the CE, alternate pairs of rows) swap the heights, so both sides run about the same lengths.
- The EF1 pairs of rows alternate the order of their two emitter bands, so that bands facing each other across two pairs belong to the same side, and the top EF1 band (e1n) faces the bottom EF2 band (e2n). Both EF2 pairs have e2n's band lower, so the outer EF2 bands belong to different sides.
- The load stripes and the sink resistors sit side by side in the same orientation with a dummy at each row end. The four Ra stripes of a side are stacked as alternate mirror images that share their heads, between two dummies. This departs from drawing them side by side in one orientation, because the shared heads need 5 connection bars instead of 8, which takes wiring off sp and mp. The bleed sinks sit at the two ends of the CB row as mirror images, without dummies.
- The switch sits on the axis between mp and mn. Rb stands upright beside its left end. Seven ptap1 ties stand in a row 2.5 um above the switch's Activ, 10 um apart and mirrored about the axis, each with a Metal1 riser to the ground bus, and two more stand above its ends.

## Ports

The ports vcc, gnd and rail each come out in more than one piece, and the level above joins them (`joined` in both configurations). vcc enters at the ladder's two side pads (9 mA each) and at the cascode's top strap (18 mA). gnd leaves at the ladder's bottom strap (32 mA) and at the cascode's two side pads (9.5 mA each). rail enters at the ladder's two side pads (7.2 mA each). The 2 um straps across the gap carry only signal and the small difference between the pieces.

## Current density

The kit's process specification gives the current-density limits for 11 years at 105 C. For 125 C every limit is halved: Metal1 0.5 mA/um, Metal2 to Metal5 1 mA/um, TopMetal1 7.5 mA/um, 0.15 mA a contact, 0.2 mA a Via1 to Via4 cut and 0.7 mA a TopVia1 cut. Every wire drawn for the core that carries DC must stay at or under 80 % of those figures at its worst point. The currents are those at 125 C, with the slow HBT models where a base current matters.

### Ladder

| Net | Wire | Layer | Width or cuts | Worst current | Share of the limit |
|---|---|---|---|---|---|
| vcc | side pad | Metal5 | 41.05 um | 9.0 mA | 22 % |
| vcc | plane over the lowest two EF1 rows, holes subtracted | Metal5 | 13.7 um | 3.0 mA | 22 % |
| vcc | plane over the other four EF1 rows, holes subtracted | Metal5 | 19.3 um | 6.0 mA | 31 % |
| vcc, rail | collector bar, one a unit | Metal1 | 1.39 um | 0.25 mA | 36 % |
| vcc, rail | collector via stack at one end of the bar | Via1 to Via4 | 4 cuts | 0.25 mA | 31 % |
| rail | side pad | Metal5 | 29.31 um | 7.2 mA | 25 % |
| rail | plane, holes subtracted | Metal5 | 24.35 um | 7.2 mA | 30 % |
| e1, e2 | unit emitter stack | Via2 to Via4, TopVia1 | 8 and 2 cuts | 0.25 mA | 16 %, 18 % |
| e1, e2 | emitter riser | Metal4 | 1.0 um | 0.25 mA | 25 % |
| e1 | emitter band, at its end | TopMetal1 | 1.64 um | 3.0 mA | 24 % |
| e2 | emitter band of the rows of 16, at its end | TopMetal1 | 1.64 um | 3.84 mA | 31 % |
| e1 | sink plate, lane and vertical | TopMetal1 | 4.74 um, 2.0 um | 9.0 mA | 25 %, 60 % |
| e2 | sink plate and vertical | TopMetal1 | 4.74 um, 2.0 um | 7.2 mA | 20 %, 48 % |
| e1, e2 | drain stack of a sink finger | Via1 to Via4, TopVia1 | 10 and 5 cuts | 0.9 mA | 45 %, 26 % |
| gnd | source strip at the sheet | Metal2 and Metal3 | 0.63 um each | 0.9 mA | 71 % |
| gnd | bottom sheet | Metal2 to Metal5, TopMetal1 | 3.2 um, 1.64 um | 16.2 mA a side | 78 %, 51 % |
| inp, inn | input strap and base join | Metal2 | 0.6 um, 0.4 um | 0.04 mA | 7 %, 10 % |
| e1 | drop and vertical to the EF2 bases | TopVia1, Metal3 | 1 cut, 1.0 um | 0.03 mA | 4 %, 3 % |

The collector stacks assume that one end of a bar takes the whole unit current, though each end takes about half. The worst base currents are those of the slow_hot corner (39 uA a side into EF1). Each unit's emitter current also passes the kit cell's own emitter Via1 (4 cuts, 31 %).

The vcc plane is split by a 0.6 um gap between the second and third EF1 rows, and the side pads join the two parts. Metal5 that is wider than 30 um in both directions needs slits (Slt.c.M5), and the plane over all six EF1 rows would be 41 um tall.

The ladder's wiring is kept low on e1 and inp, because the capacitance on e1 costs the most bandwidth of all the ladder nets. The p and n base tracks run side by side along every row, so the four tracks between a pair of rows are spread to a 1.31 um pitch. The emitter bands are 1.64 um wide, and no band faces a band of the other side of the same stage across two pairs. A first drawing of the present rows had the tracks on a 0.6 um pitch, 1.96 um bands and one band order in every pair, and its extracted high-range bandwidth was 17.13 GHz at slow_hot, against 17.45 GHz with the wider pitch, both before the CE pair and the loads were redrawn (the present core gives 15.9 GHz, below).

| Extracted wiring capacitance | First drawing | Now |
|---|---|---|
| e1p, e1n in all | 356, 359 fF | 318, 320 fF |
| between e1p and e1n | 95 fF | 51 fF |
| inp, inn in all | 137, 137 fF | 98, 98 fF |
| between inp and inn | 72 fF | 27 fF |
| e2p, e2n in all | 260, 254 fF | 259, 252 fF |
| between e2p and e2n | 33 fF | 31 fF |
| between e1p and e2n, e1n and e2p | 3.8, 5.6 fF | 6.3, 6.2 fF |

The e2 figures include the CE bases in the cascode half, which account for the difference between e2p and e2n. Extracted alone, the ladder gives 216 fF on e2p and on e2n, and e1n carries 1.9 fF more than e1p, because the top EF1 band faces the bottom EF2 band. That coupling lies across a follower, so it barely loads either node.

### Cascode

| Net | Wire | Layer | Width or cuts | Worst current | Share of the limit |
|---|---|---|---|---|---|
| vcc | top pad, at the edge | Metal5 | 32 um | 18 mA | 56 % |
| vcc | pad to band | TopVia1 | 33 cuts | 9 mA | 39 % |
| vcc | band over the load stripes | TopMetal1 | 1.64 um | 4.5 mA a side | 37 % |
| vcc | band to each outer load stripe | TopVia1 | 3 cuts | 1.5 mA | 71 % |
| vcc | top head of each load stripe | Via1 to Via4 | 15 cuts each | 1.5 mA | 50 % |
| vcc | strap from the contract pin to the band | TopMetal1, Metal3, TopVia1 | 2 um, 1 um, 1 cut | 0.5 mA | 3 %, 50 %, 71 % |
| cn, cp | CB collector, 5 cuts on the bar | Via1 | 10 cuts | 1.5 mA | 75 % |
| cn, cp | CB collector extension | Metal1 | 2.0 um | 0.75 mA | 75 % |
| cn, cp | strip up to its load stripe | Metal2 | 2.0 um | 1.5 mA | 75 % |
| cn, cp | bottom head of the load stripe | Via1 | 15 cuts | 1.5 mA | 50 % |
| xp, xn | CB emitter strap over the emitter box | Metal2 | 2.0 um | 1.5 mA | 75 % |
| xp, xn | CB emitter strap to the bus | Via2, Via3 | 12 cuts each | 1.5 mA | 63 % |
| xp, xn | buses from the bleed end to the CB unit 8.7 um past the axis | Metal3 and Metal4 | 2.7 um each | 4.2 mA | 78 % |
| xp, xn | buses beyond that unit | Metal4 | 1.6 um | 1.25 mA | 78 % |
| xp, xn | CE collector, on an extension of the bar | Via1 | 4 cuts | 0.19 mA | 23 % |
| xp, xn | CE collector jog to the riser | Metal2 | 0.27 um | 0.19 mA | 69 % |
| xp, xn | riser above CE row 1, 2, 3, 4 | Metal2 | 0.3, 0.5, 0.75, 1.0 um | 0.19, 0.38, 0.56, 0.75 mA | 63, 75, 75, 75 % |
| xp, xn | riser to the bus | Via2, Via3 | 6 cuts each | 0.75 mA | 63 % |
| xp, xn | bleed drain strips | Metal2 | 1.12 um | 0.875 mA | 78 % |
| xp, xn | bleed drain strip, along it and to the bus | Via1, Via2, Via3 | 8, 6, 6 cuts | 0.875 mA | 55 %, 73 %, 73 % |
| sp, sn | sink collector, 5 cuts on the bar | Via1 | 10 cuts | 0.75 mA | 38 % |
| sp, sn | sink collector extension | Metal1 | 2.0 um | 0.375 mA | 38 % |
| sp, sn | sink collector jog | Metal2 | 1.21 um | 0.75 mA | 62 % |
| sp, sn | strap below CE row 1, 2, 3, 4 | Metal2 | 1.0, 0.75, 0.5, 0.3 um | 0.75, 0.56, 0.38, 0.19 mA | 75, 75, 75, 63 % |
| sp, sn | CE emitter stub | Metal2 | 0.4 um | 0.19 mA | 47 % |
| tp, tn | sink emitter to its resistor | Metal2 | 1.4 um | 0.75 mA | 54 % |
| tp, tn | resistor head | Via1 | 9 cuts | 0.75 mA | 42 % |
| gnd | bus under the sink resistors, a side | Metal2 and Metal3 | 4.0 um each | 6 mA | 75 % |
| gnd | bus to the spine | Via3, Via4 | 57 cuts each | 6 mA | 53 % |
| gnd | bleed source strips | Metal2 | 1.12 um | 0.875 mA | 78 % |
| gnd | bleed source strip, along it | Via1 | 8 cuts | 0.875 mA | 55 % |
| gnd | bleed ground plate | Metal5 with Metal2 to Metal4 | 4.6 um | 3.5 mA | 76 % |
| gnd | spines | Metal5 | 8 um | 3.5 mA | 44 % |
| gnd | side pads | Metal5 | 18.5 um | 9.5 mA | 51 % |
| vcb | line along the CB bases | Metal1 | 0.44 um | 0.11 mA | 50 % |
| vcb | line to the pin | Via1, Via2 | 3 cuts each | 0.11 mA | 18 % |
| bias_ce | line along the sink bases | Metal1 | 0.24 um | 0.05 mA | 40 % |
| e2p, e2n | tracks under the CE rows | Metal3 | 0.2 um | 0.02 mA | 9 % |

A via's current is taken as shared equally among its cuts, because a cut's resistance is far above that of the metal around it. Where a kit cell's bar carries the current, half of it or more leaves through cuts on the bar itself, and the Metal1 extension beside the bar carries only the rest. The strap from the contract pin carries only the difference between the vcc pieces, which is taken to be at most 0.5 mA.

The kit's own cells are not changed, and the CB unit's inner metal is over 80 % of the limit:

| Cell | Part | Layer | Size or cuts | Worst current | Share of the limit |
|---|---|---|---|---|---|
| npn13G2, CB | emitter | Via1 | 8 cuts | 1.5 mA | 94 % |
| npn13G2, CB | collector contact bar | Cont | 1.65 um | 1.5 mA | 97 % |
| npn13G2, CB | collector bar, across its upper edge | Metal1 | 1.85 um | 0.75 mA | 81 % |
| npn13G2, sink | emitter | Via1 | 8 cuts | 0.75 mA | 47 % |
| npn13G2, sink | collector contact bar | Cont | 1.65 um | 0.75 mA | 49 % |
| npn13G2, sink | emitter box | Metal2 | 1.85 um | 0.75 mA | 41 % |
| npn13G2, CE | emitter, collector contact bar | Via1, Cont | 8 cuts, 1.65 um | 0.19 mA | 12 %, 12 % |
| rppd, load stripe | contact bar at each head | Cont | 2.06 um | 1.5 mA | 78 % |
| rppd, load stripe | head bar, across each long edge | Metal1 | 2.16 um | 0.5 mA | 46 % |
| rppd, sink resistor | contact bar at each head | Cont | 3.86 um | 0.75 mA | 21 % |
| nmosHV, bleed sink | contacts of one strip | Cont | 10 | 0.875 mA | 58 % |

A contact bar is counted as one contact for each 0.16 um of its length. The load stripes are 2.2 um wide, because the contact bar of a 1.665 um stripe carried 105 % of its limit. Each head of a load stripe takes fifteen Via1 cuts in three rows, on the bar and on both sides of it, the inner row over the end of the resistor body, so that the PCell's bar passes a third of the current each way. The CB unit's emitter cuts and collector contact bar stay at 94 % and 97 %, because they belong to the kit's cell. Only more CB units would lower them, which would add capacitance on cn and cp and take headroom from the CB at fast_hot, so the finding stays open in `signoff/pending`.

Each side's load is six rppd stripes of 2.2 x 7.35 um in parallel, one straight above each CB unit, so that no collector current runs along the row. A 0.2 um line joins the six collectors of a side and carries only the difference between them. This keeps the wiring on cn and cp at about 14 fF each, with 1.1 fF between them. A first drawing with one load a side and wide Metal3 and Metal4 collector buses had 39 fF on each, 20 fF of it between cn and cp, and the extracted high-range bandwidth fell to 10.3 GHz at slow_hot. The five Via1 cuts on each CB collector bar put 1.3 fF between cn and xp, and the Metal1 extension beside the bar is kept to 2 um, because a 4 um plate added 1.2 fF to each.

The emitter side is drawn for little wiring capacitance on sp, sn, mp and mn, because in the low range that capacitance sits across the degeneration and makes the step overshoot. Each sink takes the current of the four CE units right above it through a strap in the gap on the column's outer side, so no sp or sn bus is needed, and the four collectors rise on a riser in the gap on its inner side. Each strap and riser narrows where it carries less current. The CE collector cuts sit on a Metal1 extension above the bar, which keeps the collector jog 0.67 um clear of the emitter box and takes 6 fF off the coupling between sp and xp. A 0.3 um tie joins the straps of a side and carries only the mismatch between columns. The sp tie runs on Metal4 over e2p and the sn tie on Metal5 over e2n, so each lies along a node that moves with it. The switch's drain contacts sit in the lower half of each finger and its source contacts in the upper half (`layout/pcells.py`), and no metal runs over the strips. This takes the wiring capacitance between its drain and source strips from 22 fF to 4 fF. It adds about 0.2 ohm of silicided diffusion to the switch's 4.8 ohm, which the extracted netlist does not include. The ties, the links to Ra and the wiring of Ra, Rb and the switch carry no DC, only mismatch or the step current, so they are 0.2 to 0.3 um lines.

| Extracted wiring capacitance | 16 CE units a side | 32 CE units a side (now) |
|---|---|---|
| sp, sn in all | 53, 49 fF | 77, 74 fF |
| mp, mn in all | 25, 26 fF | 24, 26 fF |
| xp, xn in all | 64, 63 fF | 83, 81 fF |
| cn, cp in all | 12, 12 fF | 14, 14 fF |
| between sp and sn | 1.5 fF | 2.0 fF |
| between mp and mn | 4.1 fF | 4.1 fF |
| between xp and xn | 15 fF | 13 fF |
| between cn and cp | 0.9 fF | 1.1 fF |

Twice the CE units and straps twice as long add 24 fF to sp. Of its 77 fF, 25 fF is to e2p and 13 fF to xp, which move with sp or hardly at all, and 23 fF is to gnd. With the first drawing the low-range step overshot by 25.9 % at typical. In `signoff run signoff/elmtaper.toml` on the present drawing (core extracted) it overshoots by 3.4 % at typical, its worst corner, and by 2.5 to 3.4 % over the five corners. Note that the capacitance on cn and cp damps that overshoot. The xp and xn buses lie 2.4 um apart and narrow to a Metal4 line where they carry little current. The extracted high-range bandwidth in the same run is 15.9 GHz at slow_hot. An earlier drawing with 16 CE units a side gave 16.8 GHz against 22.6 GHz on its schematic, and most of that loss was the capacitance on cn and cp (3.3 GHz), on e2p and e2n (0.9 GHz) and on xp and xn (0.6 GHz).

## Checks

`signoff run signoff/elmtaper_core.toml` checks the drawn core alone: zero DRC errors in the kit's deck, an LVS match against `build/xschem/core.spice`, and the high-range bandwidth with the core extracted (capacitance only) and the other blocks as schematics. `signoff/elmtaper.toml` simulates the extracted core in every row. The layout fault `ef1_unit_on_wrong_side` types one EF1 unit as the other side and is caught by LVS.

The kit's latch-up rule LU.b allows no part of N+ Activ outside NWell to lie more than 20 um from a p+ tie in the p-well. The kit's deck, which signoff runs, flags only an N+ polygon that lies wholly beyond 20 um, so it passes a long device whose ends are tied while its middle is not. `make ties` (`layout/tie_distance.py`, part of `make test`) measures every part of the drawn core instead: it grows the ties by a distance until they cover all the N+ Activ, prints the largest distance, where it lies and its margin, and fails over 20 um. Like the kit's deck, it counts p+ Activ in the p-well as a tie whether or not it carries a contact. On the present drawing the largest distance is 8.82 um, at (-25.00, 92.26) on the switch's lower edge between two of its ties, a margin of 11.18 um. The switch is the core's longest N+ device, 66.7 um of Activ, and the row of ties above it sets that figure; every other N+ part of the core lies nearer a tie. `tests/run_ties.tcl` checks the measurement on box layouts written from `tests/cases/ties/` with known answers (a strip tied at one end and at both, a diagonal, N+ Activ in NWell, an uncontacted tie, the worst of two parts in both orders) and checks that a missing or garbled file, a wrong cell name, and a layout with no N+ Activ or no contacted tie fail.

The npn13G2 cell's p+ ring carries no contact. The rings of each array merge into one p+ mesh, and the contacted ptap1 ties at the row ends stand apart from it, so the mesh reaches ground only through the substrate. The same measurement counting only contacted ties reads 42.24 um, at (-1.98, 143.92) in the CE rows. LU.b as the kit's deck reads it counts the rings as ties, so `make ties` prints this figure and gates nothing on it.
