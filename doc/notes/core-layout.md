# Core layout

The ladder and cascode core is drawn in Magic by three short Tcl scripts behind `make layout`:

| Script | Cell | Contents |
|---|---|---|
| `layout/pcells.py` | | the kit's KLayout PCells of the core (nmosHV sinks, bleed sinks and switch, rppd Ra, Rb, sink resistors and loads), written as GDS under `build/layout/pcells`, with the switch's contacts split as described below |
| `layout/core_ladder.tcl` | `core_ladder` | EF1 and EF2 with their sinks, 140 x 80.26 um |
| `layout/core_cascode.tcl` | `core_cascode` | CE, CE sinks, Ra, Rb and the switch, CB, bleed sinks and loads |
| `layout/core.tcl` | `core` | both halves, the straps across the 4 um gap between them, and the ports |

The npn13G2 units and ptap1 ties are the kit's cells from `sg13g2_pr.gds`, read after `gds readonly true`. Every unit sits at a pitch of 5.8 x 6.21 um, where neighbours share their p+ rings. `make picture` renders `doc/img/core_layout.png` from the GDS with the kit's layer colours.

![core layout](../img/core_layout.png)

## Matching

The p and n halves mirror each other about the vertical axis, the p side on the left.

- EF1 is six rows of 12 units, EF2 two rows of 16 and two of 14, the CE two rows of 16, the CE sinks one row of 16 and the CB one row of 12. Every row is interleaved in common-centroid order with a dummy unit at each end. The EF rows alternate ABBA and BAAB. The sink row and both CE rows all run ABBA, so each of their columns belongs to one side, and a sink sits right under the two CE units whose current it takes. The CB row runs A B A B B B A A A B A B, which is common-centroid and maps p onto n when mirrored, so both collector lines have the same length.
- The p and n centroids of every pair coincide exactly. Each EF row holds as many units of one side as of the other, and the rows of 12 and 16 read the same backwards, so both centroids of such a row lie on the axis. A row of 14 puts the p centroid 0.41 um left of the axis, and the row of 14 above it puts it as far right.
- An ABBA row maps A onto A when it is mirrored, so the two sides' base and emitter tracks in a shared row lie at two heights. Alternate rows swap the heights, so both sides run the same lengths.
- The EF1 pairs of rows alternate the order of their two emitter bands, so that bands facing each other across two pairs belong to the same side, and the top EF1 band (e1n) faces the bottom EF2 band (e2n). Both EF2 pairs have e2n's band lower, so the outer EF2 bands belong to different sides.
- The load stripes and the sink resistors sit side by side in the same orientation with a dummy at each row end. The four Ra stripes of a side are stacked as alternate mirror images that share their heads, between two dummies. This departs from drawing them side by side in one orientation, because the shared heads need 5 connection bars instead of 8, which takes wiring off sp and mp. The bleed sinks sit at the two ends of the CB row as mirror images, without dummies.
- The switch sits on the axis between mp and mn. Rb stands upright beside its left end.

## Ports

The ports vcc, gnd and rail each come out in more than one piece, and the level above joins them (`joined` in both configurations). vcc enters at the ladder's two side pads (9 mA each) and at the cascode's top strap (18 mA). gnd leaves at the ladder's bottom strap (32 mA) and at the cascode's two side pads (9 mA each). rail enters at the ladder's two side pads (7.2 mA each). The 2 um straps across the gap carry only signal and the small difference between the pieces.

## Current density

The kit's process specification gives the current-density limits for 11 years at 105 C. For 125 C every limit is halved: Metal1 0.5 mA/um, Metal2 to Metal5 1 mA/um, TopMetal1 7.5 mA/um, 0.15 mA a contact, 0.2 mA a Via1 to Via4 cut and 0.7 mA a TopVia1 cut. Every wire that carries DC in the core meets those figures at its worst point. The currents are those at 125 C.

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

The ladder's wiring is kept low on e1 and inp, because the capacitance on e1 costs the most bandwidth of all the ladder nets. The p and n base tracks run side by side along every row, so the four tracks between a pair of rows are spread to a 1.31 um pitch. The emitter bands are 1.64 um wide, and no band faces a band of the other side of the same stage across two pairs. A first drawing of the present rows had the tracks on a 0.6 um pitch, 1.96 um bands and one band order in every pair, and its extracted high-range bandwidth was 17.13 GHz at slow_hot (17.45 GHz now).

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
| vcc | top strap and pad | Metal5 | 36 um edge | 18 mA | 50 % |
| vcc | band over the load stripes | TopMetal1 | 1.64 um | 6 mA a side | 49 % |
| vcc | pad to band | TopVia1 | 21 cuts | 12 mA | 82 % |
| vcc | top of each load stripe | Via1 to Via4, TopVia1 | 8 and 3 cuts | 1.5 mA | 94 %, 71 % |
| cn, cp | CB collector plate | Metal1 | 3.0 um | 1.5 mA | 100 % |
| cn, cp | CB collector vias | Via1 | 8 cuts | 1.5 mA | 94 % |
| cn, cp | strip up to its load stripe | Metal2 | 1.5 um | 1.5 mA | 100 % |
| xp, xn | buses from the bleed end to the CB unit 8.7 um past the axis | Metal3 and Metal4 | 2.6 um each | 4.5 mA | 87 % |
| xp, xn | buses beyond that unit | Metal4 | 1.3 um | 1.04 mA | 80 % |
| xp, xn | CB emitter strap | Metal2 | 1.6 um | 1.5 mA | 94 % |
| xp, xn | bleed drain strips | Metal2 | 0.9 um | 0.875 mA | 97 % |
| sp, sn | sink collector bar and its extension | Metal1 | 1.85 um | 0.69 mA | 75 % |
| sp, sn | sink collector vias | Via1 | 4 cuts | 0.69 mA | 86 % |
| sp, sn | sink collector jog, strap up to the lower CE row | Metal2 | 0.8 um | 0.69 mA | 86 % |
| sp, sn | strap between the CE rows | Metal2 | 0.4 um | 0.345 mA | 86 % |
| sp, sn | CE emitter stub | Metal2 | 0.6 um | 0.345 mA | 58 % |
| tp, tn | sink emitter to its resistor | Metal2 | 1.4 um | 0.69 mA | 49 % |
| gnd | bus under the sink resistors, a side | Metal2 and Metal3 | 3.97 um each | 5.5 mA | 69 % |
| gnd | bleed ground plate | Metal5 with Metal2 to Metal4 | 4.1 um | 3.5 mA | 85 % |
| gnd | spines | Metal5 | 8 um | 3.5 mA | 44 % |
| gnd | side pads | Metal5 | 18.5 um | 9 mA | 49 % |

Each side's load is six rppd stripes of 1.665 x 5.5 um in parallel, one straight above each CB unit, so that no collector current runs along the row. A 0.2 um line joins the six collectors of a side and carries only the difference between them. This keeps the wiring on cn and cp at 12 fF each, with 0.9 fF between them. A first drawing with one load a side and wide Metal3 and Metal4 collector buses had 39 fF on each, 20 fF of it between cn and cp, and the extracted high-range bandwidth fell to 10.3 GHz at slow_hot (18.4 GHz now).

The emitter side is drawn for little wiring capacitance on sp, sn, mp and mn, because in the low range that capacitance sits across the degeneration and makes the step overshoot. Each sink takes the current of the two CE units right above it through a strap in the gap beside its column, so no sp or sn bus is needed. A 0.3 um tie joins the straps of a side and carries only the mismatch between columns. The sp tie runs on Metal4 over e2p and the sn tie on Metal5 over e2n, so each lies along a node that moves with it. The switch's drain contacts sit in the lower half of each finger and its source contacts in the upper half (`layout/pcells.py`), and no metal runs over the strips. This takes the wiring capacitance between its drain and source strips from 22 fF to 4 fF. It adds about 0.2 ohm of silicided diffusion to the switch's 4.8 ohm, which the extracted netlist does not include. The ties, the links to Ra and the wiring of Ra, Rb and the switch carry no DC, only mismatch or the step current, so they are 0.2 to 0.3 um lines.

| Extracted wiring capacitance | First drawing | Now |
|---|---|---|
| sp, sn in all | 95, 97 fF | 53, 49 fF |
| mp, mn in all | 98, 96 fF | 25, 26 fF |
| between sp and sn | 25 fF | 1.5 fF |
| between mp and mn | 52 fF | 4.1 fF |
| between xp and xn | 35 fF | 15 fF |

Of what is left on sp, 16 fF is to e2p and 10 fF to xp, which move with sp or hardly at all. The kit's npn13G2 cells and the Ra heads account for most of the rest. With the first drawing the low-range step overshot by 25.9 % at typical, and it now overshoots by 6.8 %. The emitter capacitance had also raised the high-range bandwidth a little. The xp and xn buses therefore lie 2.4 um apart and narrow to a Metal4 line where they carry little current, which keeps the extracted high-range bandwidth at 18.4 GHz at slow_hot.

The contact bar at each end of a load stripe carries up to 1.5 mA, 0.92 mA per um of bar. Each CB unit carries up to 1.5 mA through the kit cell's own emitter Via1 (8 cuts, 0.19 mA a cut) and collector contact bar, which is at the limit.

## Checks

`signoff run signoff/elmtaper_core.toml` checks the drawn core alone: zero DRC errors in the kit's deck, an LVS match against `build/xschem/core.spice`, and the high-range bandwidth with the core extracted (capacitance only) and the other blocks as schematics. `signoff/elmtaper.toml` simulates the extracted core in every row. The layout fault `ef1_unit_on_wrong_side` types one EF1 unit as the other side and is caught by LVS.
