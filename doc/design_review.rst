Design review
=============

The plan was read twice against the specification before any circuit was drawn, with each case worked out on paper and nothing simulated. The first reading (R1 to R9) found faults in the first plan, which was corrected. The second reading of the corrected plan found the gate-load fault R10 and the start-up faults R11 and R12. The architecture then changed (gate buffer, OTA divided by five, preset of the Rz-Cc node, clock-counted preset, kick and `bias_ok` from their own copy of the reference current), and a fresh reviewer who saw only the specification and the changed plan (`doc/architecture.md`) found F1 to F3.

Each row names the test or run that covers it. Where the covering part is not built yet, the row says so and the part stands on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - Zero at a third of crossover with a plain 10 to 15 uS OTA needs Cc of 90 pF or more, and `vota` must slew about 1 V at 2 to 3 mV/us after release. Settling and READY fail at every corner.
     - fatal
     - Zero on the node pole (Rz·Cc = Ch/(f·C) = 20 us), OTA output divided by five, Cc 14 pF, slew 29 mV/us, and a preset of both `vota` and the Rz-Cc node `vcz` from a replica at release.
     - ``wakeup`` at every corner, released in each clock phase; ``loop`` prints ``crossover_khz``
   * - R2
     - 200 um² mirror devices give 3.8% worst-of-four error at mean plus three sigma.
     - fatal
     - PMOS mirror devices of 600 um² (two 30/10 segments), NMOS of 1000 um² (five 20/10 segments).
     - ``accuracy_mismatch`` (30 samples), ``output_mismatch_source`` and ``output_mismatch_sink``
   * - R3
     - One filter pole at 5·fc leaves 1% to 3.9% clock ripple at the outputs.
     - serious
     - Two poles near 160 kHz (C2 with Rz, Rf with the gates), crossover kept near 15 to 33 kHz.
     - ``ripple`` at every corner; the design notes record the ripple at ss_cold, the corner of highest crossover
   * - R4
     - C spread through Ch needs 300 um of strap, 25 to 75 fF on the switched net.
     - serious
     - C as one compact block at the centre of Ch, top plates strapped over their own units, 8 fF or less after extraction.
     - not built yet: the drawn core and its extracted runs (``signoff/pending``, ``core_layout``)
   * - R5
     - The accuracy budget summed to 3.35% against 3%.
     - serious
     - Budget rebalanced to 1.2% systematic plus the mismatch terms.
     - ``accuracy`` and ``accuracy_mismatch``; the datasheet compares the measured terms
   * - R6
     - READY only counted clocks, so it could rise with VDD half up, from a power-up state, or before a late clock let the analog settle.
     - serious
     - ``bias_ok`` (shifted into VDD12, low without VDD) and a VDD12 power-on reset hold the sequencer in reset; ``pd_hv`` is high without VDD12; READY on the 101st edge after the last release.
     - ``startup`` prints ``ready_margin_us`` for both ramps and both supply orders, held at 0 or more by a project goal; ``wakeup`` case 3 starts CLK 50 us after release; the sequencer's own bench from random and all-ones flop states is not built yet (``signoff/pending``, ``logic``)
   * - R7
     - A closed-loop pole at 4 kHz carries a quarter of the step, 1% only at 127 us.
     - serious
     - Zero on the node pole, so the closed loop is one pole at fc.
     - ``wakeup`` at every corner; ``loop`` at every corner
   * - R8
     - A fixed rhigh stand-in in the loop bench is 45% off at the corners and shows a phase margin 12 degrees too good.
     - serious
     - The deck measures rhigh at its own corner and temperature, sets its length to 1/(f·C), and the post fails unless the DC reference current is within 2%.
     - ``loop`` at every corner; ``tests/test_measure_loop.py`` fails a stand-in 5% off
   * - R9
     - Both gaps taken from phi1 give D = 0.46 at 48% duty and 0.23% error.
     - minor
     - phi1 is CLK through two equal pairs of slow inverters, both gaps come out of phi2, so D equals the duty.
     - ``make duty`` runs ``steady`` at 48% and 52% duty outside CI; not run yet (``signoff/pending``, ``duty_sweep``)
   * - R10
     - The 15 pF of mirror gates load `vota` through a 66 kOhm filter resistor, so Rz sees Cc in series with the gates, a pole near 16 kHz, crossover near 10 kHz and 102 us settling.
     - serious
     - A PMOS source follower (the gate buffer) drives Rf and the gates from `vota`; Cc is sized for its gain of about 0.7.
     - ``loop`` at every corner (crossover and phase margin with the real gate load); ``wakeup`` at every corner
   * - R11
     - A preset that forces only `vota` for 5 us leaves Cc behind Rz (20 us) about 0.4 V from its operating point, so the loop starts far off with its own bias nearly gone.
     - serious
     - The preset drives the Rz-Cc node `vcz` as well as `vota`, from the same replica, through transmission gates sized for Cc, C2 and the gate load.
     - ``wakeup`` at every corner, released in each clock phase
   * - R12
     - With the kick and `bias_ok` taken from a resistor-fed replica, a release with CLK stopped lets `vsc` wind up and the bias die while `bias_ok` stays high, so READY can rise over dead outputs once the clock starts.
     - serious
     - The kick and `bias_ok` come from a separate copy of the `vgp` current (its own sense device into an rhigh load); the replica only sets the preset level.
     - ``wakeup`` case 4 starts CLK 1 ms after release and checks READY against the settled outputs, at every corner
   * - F1
     - The substrate capacitance of an rppd Rz returned to VSS turns 50 mV of supply ripple into 2.1 to 2.6% output ripple.
     - serious
     - Rz and Rf drawn over an n-well on VDD; their body terminal is VDD in the schematic.
     - ``ripple`` at every corner
   * - F2
     - A clock that starts late ends a timer-based preset before the loop can work, so `vsc` winds up and READY can come early.
     - serious
     - The preset timer counts clock periods by charge sharing (59 fF into 0.6 pF), so the preset and `sc_hold` last until about eight clock periods have passed.
     - ``wakeup`` case 3 (CLK 50 us late) at every corner
   * - F3
     - Without output cascodes the OTA needs very long output devices for its offset and line budgets, and departs from the folded cascode of the specification.
     - minor
     - Output cascodes on both sides of the OTA, with their own bias from `vgp`.
     - ``line`` and ``accuracy`` at every corner
