Design review
=============

The architecture was reviewed before any circuit existed, against the specification alone. The table keeps each fault that the review could show with a failing case, and the row or run that now covers it. R9 to R14 come from the review of the first circuit, L1 and L2 from the extraction of the drawn core, R15 to R19 from the review of the drawn core, R21 from a bench of the followers' input impedance, and R22 from a reading of the datasheet. Unless a row says otherwise, figures are from ``signoff run signoff/elmtaper.toml`` with the core extracted and the other blocks as schematics.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 35 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Mismatch at slow_cold, high range, with 8, 6 and 8 units at 1 mA a unit: far more than 2 of 40 runs miss 30 mV of offset.
     - Serious
     - More units at lower density. The one-unit study found the Vbe error of a unit to be about a tenth of the review's estimate (3.1 mV at 0.3 mA, slow_cold). The followers now run at 0.25 mA a unit with 36 and 30 units a side (see R15).
     - ``offset_yield``, ``make density``
   * - R2
     - Typical, high range: the gain equation without the emitter resistance and high injection puts the step gain under 14.5 dB.
     - Serious
     - Ra and Rb were set from simulation of the whole amplifier, not from the equation.
     - ``function_typical``, ``gain_high``, ``function_corners``
   * - R3
     - fast_hot against slow_cold: the high-range gain spread exceeds the 3 dB window with a constant CE current and a drifting switch.
     - Serious
     - PTAT CE current from a Widlar cell fed by iref, and a 400 um switch whose share of the degeneration is small. The step gain spans 15.29 to 16.17 dB.
     - ``gain_high``, ``function_corners``
   * - R4
     - slow_cold: a PMOS feeding the load is in triode and the common-mode loop gain falls under 10 dB.
     - Serious
     - The loads return to vcc and the loop drives NMOS bleed sinks at the CB emitters. The capacitor at cmfb_ctl is the dominant pole.
     - ``cmfb_phase_margin``, ``cm_yield``, ``startup``
   * - R5
     - fast_hot, negative peak of the step: a CB biased at vcc minus a fixed voltage saturates.
     - Serious
     - vcb from a 0.757 vcc divider and a CB of 6 units. The CB keeps 0.29 V at that peak and the step gain is 0.2 dB under the AC gain.
     - ``function_corners``, ``overshoot_high``, ``vce_max``
   * - R6
     - Slow corners, low range: sink and switch capacitance at the CE emitters puts a zero in band, with peaking and overshoot.
     - Serious
     - CE sinks of npn13G2 units with rppd emitter resistors. The low-range overshoot is at most 6.8 % (see L1 for the drawn core's wiring on these nodes).
     - ``overshoot_low``, ``peaking_db`` of ``ac_low``
   * - R7
     - Typical: one shared sink bias makes every sink as wide as the CE sinks and loads the outputs.
     - Minor
     - A separate line, bias_f, for the follower and buffer sinks.
     - ``bandwidth_low``
   * - R8
     - Typical, step: the output buffer rings on its own into the sampler.
     - Minor
     - The collector pole stays below the buffer resonance. The high-range overshoot is at most 0.39 %.
     - ``overshoot_high``, ``overshoot_low``, ``peaking_db``
   * - S1
     - fast_hot, 3.6 V: the CE sinks would exceed 1.5 V during power-up if vcc settled before iref or the PTAT cell.
     - Serious
     - The pin table requires iref before vcc. With that order the sinks stay at their idle 1.21 V through a 1 us ramp. The CB reached 1.50 V at slow_cold during the ramp, so the vcb divider moved from 0.73 to 0.75 vcc, and every npn13G2 stays at or under 1.45 V.
     - ``vce_max_powerup`` (project row)
   * - R9
     - slow_cold, 40 seeds: 35 of 40 runs within 30 mV of offset, with an output sigma of 19.8 mV in the high range and 11.6 mV in the low range.
     - Serious
     - A contribution table by device group (``make offset-contributions``) showed the ladder and CE pairs far ahead, and the loads, CE sinks and bleed sinks leading what arises after the gain. The loads and bleed sinks got four times the area, the CE sinks 135 mV of degeneration, and the CE pair 16 units a side. The row was still missed after three recorded attempts (33 of 40 with the core extracted at commit 88c1f61). R15 closed it.
     - ``offset_yield``, ``make offset-contributions``
   * - R10
     - fast_hot, negative peak of the high-range step: the CB keeps 0.29 V and the CE 0.49 V, while a schematic comment claimed the CB stays out of saturation.
     - Serious
     - The comment is corrected. At commit 0879b49 the CB kept 0.292 V and the CE 0.488 V. The floor of no less headroom than the first circuit was later replaced by the rows it protects (see R15), and the CB now keeps 0.271 V and the CE 0.360 V, core extracted.
     - ``vce_least_*`` of ``step_high`` at fast_hot, ``compression_high`` (stretch), the note on fast_hot headroom
   * - R11
     - typical, high-range step: +1.6 % from 1 to 20 ns, still rising, and gone with self-heating off.
     - Serious
     - The CE pair's own heating made the tail. Sixteen CE units a side halve each unit's power step, and the tail is now 0.10 % at typical and at most 0.77 % over the corners.
     - ``step_tail`` (stretch), ``make tail-study``
   * - R12
     - Crossings of passives against transistors: the high-range gain spans 14.39 to 17.50 dB and misses at both ends.
     - Serious
     - A 400 um switch, Ra and Rb as rppd stripes of the same 2 um length so that their contact heads share the loads' fraction, and the CE change of R11. The gain spans 14.82 to 17.33 dB and every crossing meets every row.
     - ``make crossings`` (outside CI)
   * - R13
     - Every corner: the noise bench took the source noise at the corner's temperature.
     - Minor
     - The source resistors are held at 290 K. A contribution list shows that the rppd resistors and the gain switch make noise and that no source is negative.
     - ``noise_figure`` (stretch), ``make noise-contributions``
   * - R14
     - CI: a script read the verdict back out of signoff's report.
     - Minor
     - ``make test`` runs ``signoff run`` on each configuration and fails on its exit status.
     - CI
   * - L1
     - Extracted core, slow_hot: wide Metal3 and Metal4 collector buses put 39 fF on each of cn and cp, 20 fF of it between them, and the high-range bandwidth fell to 10.3 GHz.
     - Serious
     - Each side's load became six stripes, one over each CB unit, so that the collectors need no bus. cn and cp now carry 12 fF each and 0.9 fF between them, and the extracted bandwidth is 18.4 GHz at slow_hot.
     - ``bandwidth_high`` of ``signoff/elmtaper_core.toml``
   * - L2
     - Extracted core, fast_hot and slow_hot: the operating point of a few benches did not converge, because the shorted dummy units leave the solver nearly singular.
     - Minor
     - The internal nodes of a dummy whose terminals are all on one net are held only by gmin. The solver takes gmin=1e-11 (ten times its default) and rshunt=1e12 (a 1 Tohm path from every node to ground, 3.6 pA at most), which leave every figure unchanged to five digits, and the benches that need an operating point start it near the bias (``benches/nodeset.inc``). The nodeset is kept out of runs that start with ``uic``, where ngspice takes it as initial conditions.
     - every bench that needs an operating point
   * - R15
     - slow_cold, 40 seeds, core extracted at commit 88c1f61: 33 of 40 within 30 mV, and a pending line that called the row out of reach from a trial that also halved the CE density. With only EF1 and EF2 at half density, on the schematic, 39 of 40 and 96.5 % over 200 seeds, but the crossings reach their edges (14.56 dB step gain at rbcs_tslow_hot, 9.5 % low-range overshoot at rwcs_tfast_cold_low).
     - Serious
     - EF1 at 36 and EF2 at 30 units a side, the CE pair at 32 and the output buffer at 6, all at the old currents, chosen from the contribution table, and Ra trimmed to centre the gain over the crossings. Core extracted: 39 of 40 on the CI seeds, 99.5 % over 200 seeds, sigma 10.2 mV. In ``make crossings`` with the core extracted, the high-range gain spans 14.95 to 17.27 dB (0.45 and 0.23 dB inside the window), the settled step gain keeps 0.27 dB over its floor at rbcs_tslow_hot_high, and the low-range overshoot is at most 3.6 %.
     - ``offset_yield``, the 200-seed figure in the note on the offset yield, ``make crossings``
   * - R10, revised
     - The floor of no less CE and CB headroom at fast_hot than the first circuit was the review's, not the specification's.
     - Minor
     - Replaced by every row at every corner and crossing, and the stretch row ``compression_high`` (a 200 mV step's settled gain at most 1 dB under the 100 mV step's). At fast_hot it is -0.91 dB. It misses at typical, slow_cold and fast_cold (-2.88 dB at worst), where the CE pair runs out of current rather than headroom, and stays listed.
     - ``compression_high`` (stretch) at every corner, the note on fast_hot headroom
   * - R16
     - A fresh clone: ``make`` stops at once, because the default target built the netlists and the model but not the layout that every bench simulates.
     - Serious
     - The default target builds the layout too.
     - ``make`` on a fresh clone
   * - R17
     - Three crossing runs of commit 88c1f61 and a plain point inside the ranges: the operating point starts with "The temperature limiting function received NaN" and every stepping method fails. After the offset change the noise bench failed the same way at typical.
     - Serious
     - Cause: ngspice starts every self-heating npn13G2 at the same junction state whatever its nodes are, and the next iterate of its thermal node can be NaN; one CE unit alone, or with the ladder nodes held one EF1 unit alone, brings it (found by switching self-heating off device by device), and the plain Newton attempt that meets it can leave a state from which all stepping fails. Fix, in ``benches/nodeset.inc`` for every run: the ladder and cascode nodes start near their bias, and ``noopiter`` starts from gmin stepping. All 130 runs of ``make crossings`` (13 benches at 10 crossings) and all 351 runs of ``make grid`` (13 benches at 27 points of process, supply and temperature) converge, core extracted.
     - ``make crossings``, ``make grid``, every bench that needs an operating point
   * - R18
     - The CB collector plate and the strip to its load stripe carried 1.5 mA at 125 C, 100 % of their current-density limit.
     - Minor
     - Every wire drawn for the core now stays at or under 80 % of its limit, per wire in the note on the core layout. The load stripes were widened to 2.2 um, because the kit PCell's own head contact carried 105 %. The CB unit's own emitter cuts and collector contact, inside the kit's cell, stay at 94 % and 97 % and are listed as open.
     - the current-density tables in the note on the core layout
   * - R19
     - The pending line, the note on the offset yield, the headroom note and R9 and R10 gave a trial's 120 mV figure as if it held for the circuit of the day.
     - Minor
     - Every figure in the notes names the run and the circuit it was made on.
     - the notes
   * - R21
     - Every corner, core extracted: each follower's input resistance is negative, down to -187 ohm (EF2, fast_hot).
     - Minor
     - None in this structure, which needs each emitter load's time constant under 1/omega_T. Three load cuts missed.
     - ``follower_input_resistance``, listed open
   * - R22
     - The datasheet gave no supply ramp or largest input, and no range for the noise figure.
     - Minor
     - A 1 us ramp and 100 mV at the pins are operating conditions. The low-range noise figure is listed open.
     - the datasheet, ``signoff/pending``
