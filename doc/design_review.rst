Design review
=============

The architecture was reviewed before any circuit existed, against the specification alone. The table keeps each fault that the review could show with a failing case, and the row or run that now covers it. Figures are from the schematic runs of ``signoff run signoff/elmtaper.toml``.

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
     - More units at lower density. The one-unit study found the Vbe error of a unit to be about a tenth of the review's estimate (3.1 mV at 0.3 mA, slow_cold), and the density was set at 0.6 mA by headroom with 15, 12 and 8 units. The row still misses (35 of 40) and is open.
     - ``offset_yield``, ``make density``
   * - R2
     - Typical, high range: the gain equation without the emitter resistance and high injection puts the step gain under 14.5 dB.
     - Serious
     - Ra and Rb were set from simulation of the whole amplifier, not from the equation.
     - ``function_typical``, ``gain_high``, ``function_corners``
   * - R3
     - fast_hot against slow_cold: the high-range gain spread exceeds the 3 dB window with a constant CE current and a drifting switch.
     - Serious
     - PTAT CE current from a Widlar cell fed by iref, a 300 um switch whose share of the degeneration is small. The step gain spans 15.1 to 16.3 dB.
     - ``gain_high``, ``function_corners``
   * - R4
     - slow_cold: a PMOS feeding the load is in triode and the common-mode loop gain falls under 10 dB.
     - Serious
     - The loads return to vcc and the loop drives NMOS bleed sinks at the CB emitters. The capacitor at cmfb_ctl is the dominant pole.
     - ``cmfb_phase_margin``, ``cm_yield``, ``startup``
   * - R5
     - fast_hot, negative peak of the step: a CB biased at vcc minus a fixed voltage saturates.
     - Serious
     - vcb from a 0.75 vcc divider and a CB of 6 units. The CB keeps 0.29 V at that peak and the step gain is 0.2 dB under the AC gain.
     - ``function_corners``, ``overshoot_high``, ``vce_max``
   * - R6
     - Slow corners, low range: sink and switch capacitance at the CE emitters puts a zero in band, with peaking and overshoot.
     - Serious
     - CE sinks of npn13G2 units with rppd emitter resistors. The low-range overshoot is at most 1.5 %.
     - ``overshoot_low``, ``peaking_db`` of ``ac_low``
   * - R7
     - Typical: one shared sink bias makes every sink as wide as the CE sinks and loads the outputs.
     - Minor
     - A separate line, bias_f, for the follower and buffer sinks.
     - ``bandwidth_low``
   * - R8
     - Typical, step: the output buffer rings on its own into the sampler.
     - Minor
     - The collector pole stays below the buffer resonance. AC peaking in the high range is 0.003 dB at typical.
     - ``overshoot_high``, ``overshoot_low``, ``peaking_db``
   * - S1
     - fast_hot, 3.6 V: the CE sinks would exceed 1.5 V during power-up if vcc settled before iref or the PTAT cell.
     - Serious
     - The pin table requires iref before vcc. With that order the sinks stay at their idle 1.21 V through a 1 us ramp. The CB reached 1.50 V at slow_cold during the ramp, so the vcb divider moved from 0.73 to 0.75 vcc, and every npn13G2 stays at or under 1.45 V.
     - ``vce_max_powerup`` (project row)
