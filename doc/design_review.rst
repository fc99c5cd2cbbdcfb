Design review
=============

The architecture was reviewed before any circuit existed, against the specification alone. The table keeps each fault that the review could show with a failing case, and the row or run that now covers it. R9 to R14 come from the review of the first circuit, and L1 and L2 from the extraction of the drawn core. Unless a row says otherwise, figures are from ``signoff run signoff/elmtaper.toml`` with the core extracted and the other blocks as schematics.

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
     - More units at lower density. The one-unit study found the Vbe error of a unit to be about a tenth of the review's estimate (3.1 mV at 0.3 mA, slow_cold), and the followers run at 0.6 mA a unit with 15 and 12 units, set by headroom. The row still misses and is open (see R9).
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
     - A contribution table by device group (``make offset-contributions``) showed the ladder and CE pairs far ahead, and the loads, CE sinks and bleed sinks leading what arises after the gain. The loads and bleed sinks got four times the area, the CE sinks 135 mV of degeneration, and the CE pair 16 units a side. The row is still missed after three recorded attempts. Halving the density of the whole ladder meets it but takes about 120 mV from the CE at fast_hot, which R10 forbids. The row stays open with its best figure.
     - ``offset_yield``, ``make offset-contributions``
   * - R10
     - fast_hot, negative peak of the high-range step: the CB keeps 0.29 V and the CE 0.49 V, while a schematic comment claimed the CB stays out of saturation.
     - Serious
     - The comment is corrected. The CE change of R9 and R11 took about 30 mV from the CE. Three buffer units at 5 mA a side and a vcb divider at 0.757 vcc give it back, so the CB keeps 0.292 V and the CE 0.488 V.
     - ``vce_least_*`` of ``step_high`` at fast_hot, the note on fast_hot headroom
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
