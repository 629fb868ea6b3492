Design review
=============

The plan was read twice against the specification before any circuit was drawn, with each case worked out on paper and nothing simulated. The first reading (R1 to R9) found faults in the first plan, which was corrected. The second reading of the corrected plan found the gate-load fault R10 and the start-up faults R11 and R12. The architecture then changed (gate buffer, OTA divided by five, preset of the Rz-Cc node, clock-counted preset, kick and `bias_ok` from their own copy of the reference current), and a fresh reviewer who saw only the specification and the changed plan (`doc/architecture.md`) found F1 to F3. The first cut was then reviewed against its own runs (R13 to R21). After the folded-cascode OTA, the switched-capacitor Rz, the larger C2 and the current-starved delay stages, a second fresh reviewer, again given only the specification and the changed plan, worked the cases F4 to F11 by hand. The drawn core, the model and the sequencer were then read against a clean-clone CI run and run folders of the steady deck with the loop and OTA nodes saved (R22 to R26). The plan was changed to a live OTA at the end of the preset with two gears, and a third fresh reviewer, given only the specification and the changed plan, found R27 to R30 by hand. A scratch run of the first proposed fix found R31.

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
     - ``signoff/core.toml`` (DRC, LVS, ``core_function`` on the extracted core) and the ``wiring`` bench, which prints the switched net's capacitance to ground and to `vsc`
   * - R5
     - The accuracy budget summed to 3.35% against 3%.
     - serious
     - Budget rebalanced to 1.2% systematic plus the mismatch terms.
     - ``accuracy`` and ``accuracy_mismatch``; the datasheet compares the measured terms
   * - R6
     - READY only counted clocks, so it could rise with VDD half up, from a power-up state, or before a late clock let the analog settle.
     - serious
     - ``bias_ok`` (shifted into VDD12, low without VDD) and a VDD12 power-on reset hold the sequencer in reset; ``pd_hv`` is high without VDD12; READY on the 101st edge after the last release.
     - ``startup`` prints ``ready_margin_us`` for both ramps and both supply orders, held at 0 or more by a project goal; ``wakeup`` case 3 starts CLK 50 us after release; the sequencer's own bench around the model (``logic``: each release cause, PD glitches and a late clock) and its reset test from unknown, all-ones and random flop states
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
     - ``make duty`` runs ``steady`` at 48% and 52% duty outside CI: 0.093% per two points of duty (design notes, "Clock duty")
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
   * - R13
     - The ripple bench put no ripple on VDD, because an ngspice source keeps only its last waveform keyword, so supply_ripple measured clock ripple alone.
     - serious
     - The 50 mV, 200 kHz tone sits in a source of its own in series with the supply. The post reads `v(VDD)` and fails unless it sees 50 mV ±10% peak to peak at 200 kHz.
     - ``ripple`` at every corner; ``tests/test_measure_ripple.py`` feeds a flat supply, which must fail
   * - R14
     - Line regulation and output compliance were read 76 to 96 us after release, while at ff_hot the output still moved by about 0.3%. The steady deck had no such check either, and at ss, 3.0 V, 125 C it read -11.4% from an output that still rose by about 5% from one window to the next.
     - serious
     - Every reading is taken once settled. The post fails unless the window before each reading agrees with it within 0.05%. The steady deck reads ten whole periods from 90 us and compares them with the ten before.
     - ``line``, ``outz`` and ``steady`` at every corner; their tests fail on a record that still settles
   * - R15
     - A poly Rz spreads against the node pole Ch/(f·C), which left a 34 us tail and -0.83% settle error at ff_hot.
     - serious
     - Rz is a switched capacitor of the same cap_cmim unit (Cz 3 units toggled between `vota` and `vcz`), so Rz·Cc = Cc/(f·Cz) = Ch/(f·C) as 60/3 = 160/8 at every corner.
     - ``wakeup`` at every corner, with a project goal holding ``wakeup.settle_error_pct`` within ±0.5%
   * - R16
     - The servo OTA was a current-mirror OTA with about 2.1 mV of offset sigma, not the folded cascode of the specification.
     - serious
     - A folded cascode: PMOS pair of 60/10 in four segments each side folded into twelve-segment NMOS sinks, cascoded mirror loads, outputs six units long.
     - ``ota`` over 30 samples held by the project row ``ota_offset`` (1.5 mV at three sigma); ``loop`` and ``accuracy_mismatch``
   * - R17
     - The power-on reset was an RC of 1.9 us, which never asserts on a VDD12 ramp slower than about 5 us.
     - serious
     - The reset comes from the clock generator's VDD12 detector, which has hysteresis.
     - ``startup`` prints the VDD12 level at which the reset releases for both ramps (``por_release_vdd12_1`` and ``_2``)
   * - R18
     - Runs stopped with "timestep too small" within 30 ns of the end of the preset, where a latch closed on a slowly rising node.
     - serious
     - The preset ends on a clocked master-slave flop driving the preset gates through a strong inverter. Stack and latch nodes carry estimated wire loads. The later stops in the clock generator and the VDD12 detector had their own causes and fixes (design notes, "Timestep too small").
     - every run of every bench, and ``make robust`` (40 short wake-ups a corner, release stepped across a clock period, VDD 3.0 to 3.6 V); 2 of its 120 wake-ups stopped on the present design, and 2 of 84 runs of the last run of every bench, one of them still open in ``signoff/pending`` (design notes, "Robustness sweep" and "Timestep too small")
   * - R19
     - The loop bench's resistor stand-in has no sampling delay, so the phase margin read about 6 degrees high.
     - minor
     - The post takes 360·fc·T/2 degrees off the phase margin and prints ``sampling_delay_deg``.
     - ``loop`` at every corner; ``tests/test_measure_loop.py`` checks the deduction
   * - R20
     - With C inside Ch, coupling from the switched node to `vsc` moves every cycle like C itself.
     - serious
     - A ring of VSS dummies separates C from Ch in the drawn array.
     - ``wiring`` (capacitance of the switched node to ground and to `vsc`, extracted) with a project goal of 8 fF or less; the goal stands open for a Magic artefact (design notes and ``signoff/pending``)
   * - R21
     - Every wake-up overshot by 140% to 270% before settling, because the preset landed far from the operating point.
     - serious
     - A preset that lands near the operating point (replica of the reference device and gate buffer, both `vota` and `vcz` tied to it). At ss, 3.0 V, 125 C it still lands 46 mV from the operating point, and the loop takes about 170 us to settle there. Four repairs were tried and none kept (a preset bias without temperature drift, faster OTA slewing by larger folding sinks or by a boost beyond a dead zone, and rhigh in the bias); each moved the miss to another corner or broke another row (design notes, "Slow wake-up at ss, 125 C"; open in ``signoff/pending`` under the accuracy row).
     - ``wakeup`` prints ``overshoot_pct`` at every corner, held at 20% or less by a project goal; ``steady`` at 125 C
   * - F4
     - With the buffer gain of 0.7 set by a bias copy on `vgp`, a weak-inversion follower at -40 C would give gm_ref of about 14 uS and a 60 kHz crossover with 44 degrees of margin.
     - high, if the device figures assumed hold
     - None. The device figures assumed were not borne out: the measured crossover is 15.6 to 26.7 kHz over the corners, with 52 degrees or more after the sampling delay.
     - ``loop`` at every corner (extracted core)
   * - F5
     - Capacitance from `vota` to VSS beside C2 passes supply ripple to the mirror gates; with the follower's overlap the ripple could reach 2.4%.
     - medium
     - C2 went from one unit to four, and the clock trunks moved away from `vgp` in the layout (design notes, "Clock ripple on the mirror gates").
     - ``ripple`` at every corner
   * - F6
     - Cz shares its charge with C2 once a period, so the C2 pole sits near 89 kHz rather than 119 kHz, which the resistor stand-in of the loop bench cannot show.
     - medium
     - No change. The clocked loop's margin shows in the wake-up transients, where overshoot and settling are measured with the real switched Rz.
     - ``wakeup`` at every corner (``overshoot_pct`` and ``settle_error_pct`` goals)
   * - F7
     - Read from the plan, phi2 = NOR(CLK, delayed phi1) would rise as soon as phi1 falls, with no gap.
     - medium
     - No circuit change. phi2 is the NOR of the clock and `late`, which is phi1 delayed again by a second pair of slow stages, so it rises only a full gap after phi1 falls. The plan's wording was made exact.
     - the gaps measured on the clock generator (design notes, "Clock generator rewritten")
   * - F8
     - With VDD12 up first and a slow VDD ramp, nothing holds the macro in power-down, so the preset ends at a VDD of about 1.3 V and the loop restarts with no current.
     - medium
     - See the design notes, "Start-up on a slow VDD ramp".
     - ``startup`` at every corner, 200 us ramps in both supply orders
   * - F9
     - The 1 ms late-clock wake-up case and the other whole-macro transients need over an hour of CPU at three corners.
     - medium
     - Each wake-up record now ends about 60 us after READY. The CPU time of every bench is recorded in the design notes.
     - the whole sign-off run's time (design notes, "Run time"; ``cpu_ci`` in ``signoff/pending`` while over 30 minutes)
   * - F10
     - The block budgets add to 13 uA against the 12 uA active target, and the wake-up terms to 65 us against 60 us.
     - low
     - None. The limits are 25 uA and 100 us, and the measured values are in the datasheet's table.
     - ``steady`` (``active_current``) and ``wakeup`` at every corner
   * - F11
     - The gates that read the slow 30 fF nodes conduct through both devices for about 16 ns per edge, about 0.5 uA each at 1 MHz.
     - low
     - None. The clock generator's 1.8 to 2.4 uA is recorded as a miss of its 1.5 uA budget line, inside the active-current row.
     - ``steady`` (``active_current``)
   * - R22
     - After the preset the OTA was dead for 25 to 35 us. Its folding-sink gate `vbn` started from VSS and was charged by about 1 uA into 36 long gates, and the folded branches conducted only once `vbn` was within a few millivolts of its final value. At tt, 125 C `vota` held still from 10 us to 45 us while the output sat 16% low.
     - serious
     - Every bias node of the OTA is at its operating point when the preset ends. While ``sc_hold`` is high, copies of the OTA's bias branches at a larger current, fed from `vgp`, charge the same nodes at the same current density (design notes, "Live OTA at the end of the preset").
     - ``steady`` prints ``settle_us``, held at 80 us or less by the project row ``settle_time`` at every corner and temperature and at the two crossing rows; runs with the OTA's bias nodes saved at tt and at ss, 125 C (design notes)
   * - R23
     - The OTA's normal gear stays linear for about 17 mV and puts out about 15 nA, so a live OTA still needs 50 to 120 us to move `vota` by 50 to 120 mV after a preset that leaves the current up to 27% off.
     - serious
     - Two gears. In the fast gear extra sink segments, switched at their sources by ``fast_hv``, bring the folding sinks to at least 0.8 of the tail. The sequencer's ``fast`` is high in reset and falls on the 26th rising edge after the last release, and clkgen shifts it to ``fast_hv``.
     - ``settle_time`` rows; ``accuracy`` at all nine points; the crossing rows; ``wakeup.overshoot_pct`` held at 5% by the project goal; the sequencer bench checks ``fast`` after each release cause and the reset test counts it
   * - R24
     - Three crossings missed outside CI: accuracy at ss, 3.6 V, 125 C and at ff MOS with slow passives, 3.6 V, 125 C (both unsettled), and the phase margin at ff, 3.0 V, -40 C.
     - serious
     - The two crossings that a corner's own devices reach are rows of ``signoff/jointbias.toml`` on ``steady`` and ``loop``. The passive crossings stay in ``make crossings``.
     - ``accuracy_ss_hot_high``, ``settle_time_ss_hot_high``, ``phase_margin_ss_hot_high``, ``accuracy_ff_cold_low``, ``settle_time_ff_cold_low``, ``phase_margin_ff_cold_low`` and the fast-gear phase margin rows; ``make crossings`` (design notes, "Crossings")
   * - R25
     - CI took 49 to 61 minutes against 30, and the records were long because the loop settled late.
     - serious
     - Shorter records once the loop settles early, and the model bench split so that its fault reruns only the block simulations. Not done with the two gears; it follows them.
     - the whole ``.ci/run`` time, ``cpu_ci`` in ``signoff/pending``
   * - R26
     - About 2% of whole-macro runs stop with "timestep too small", and the stop depends on the whole step sequence. With the two-gear design, 14 runs of the sign-off stopped, the same ones in every run of the same commit; with MBZ in the start-up block, 3 runs stop.
     - serious
     - Not mended. Each stop is a NaN on every node from the first failed Newton attempt, which ngspice carries into every shorter step, since each attempt starts from the last iterate of the one before. In the clock generator alone the stops went from 4 of 122 runs to none with the kit's body-resistance parameters at zero in a scratch copy of its model cards (a diagnosis only); the device that first produces the NaN is not found. Design notes, "Timestep too small" and "A NaN that every shorter step inherits".
     - every run of every bench in CI; ``make robust``; open in ``signoff/pending``
   * - R27
     - A gear change 48 periods after release with a 2 mV offset step puts a 0.7% to 1.7% jump into the output at about 55 us, which the steady deck's settle check would refuse.
     - serious
     - The gear changes on the 26th edge, and the two gears' systematic offsets are matched within 1 mV.
     - ``ota`` prints the offset of each gear; ``settle_time`` at every corner and temperature
   * - R28
     - The CI budget assumed records that the wake-up table does not allow.
     - serious
     - The budget is restated from measured run times, bench by bench.
     - each bench's CPU time in the design notes, "Run time"; ``cpu_ci`` in ``signoff/pending``
   * - R29
     - The loop bench's rhigh stand-in puts the pole of C2 and Rz at 119 kHz, but the sampled Cz leaves 4/7 of the difference each period, a pole at f·ln(7/4)/2π = 89 kHz, so the bench overstated the phase margin by 3 to 5 degrees.
     - serious
     - The post takes the phase difference of the two poles at crossover off the phase margin, beside the sampling delay, and a transient injection at crossover at tt checks the correction once.
     - ``loop`` at every corner, in both gears, and the crossing rows; the transient check in the design notes
   * - R30
     - At ss, 3.0 V, 125 C the normal gear's crossover falls to about 12.7 kHz, so a 0.6% jump at the gear change takes about 31 us to reach 0.05%.
     - minor
     - The gear changes by about 30 us after release, and the wake-up budget is stated with the hot crossover.
     - ``settle_time`` at ss_cold, 125 C
   * - R31
     - `vbn` held at 1.0 V for the first 4 us after release, with the tail still off, drew current through the PMOS load diodes, and the sourcing copy held `vota` at VDD, the zero-current state, for the whole record at ss, 3.0 V, 125 C.
     - fatal if built that way
     - No bias node is driven to a fixed voltage. The charge of each bias node during the preset comes from a `vgp`-fed copy, so it follows the tail.
     - ``startup`` at every corner; ``settle_time`` at all nine points
   * - R32
     - After operation, power-down leaves the preset's Vgs/R source on through `rbd`: 1025 nA at ff_hot.
     - serious
     - MBZ empties `rbd` outside the preset.
     - ``pd`` enters power-down from power-up and after operation; ``powerdown_current`` reads the worse
