# Design notes

Short notes on what went wrong on the way and how it was fixed, then the loop numbers and the CPU time of each bench. Every figure names the run that made it and says whether it comes from the schematic or from the extracted core. Since the core was drawn, every bench simulates sc_core as its capacitance-only extraction, with the other blocks as schematics.

## Failures met and their fixes

### Cascode bias that could not start
The PMOS cascode bias `vcp` was first made by a copy of the NMOS mirror gate `vgn`. `vgn` only carries current once the PMOS copy into it conducts, and that copy sits behind a cascode biased from `vcp`, so the cascodes stayed off while `vgp` was low and 50 uA flowed in the bias copies. `vcp` now comes from a copy of the `vcn` branch, which only needs `vgp`. Run: scratch transient of the first prototype, tt.

### Zero-current state and a relaxation oscillation
With only a kick, the loop started, overshot, and the OTA slewed Cc back up through Rz, so bias_ok toggled for 100 us while Cc moved at 6 mV/us. Presetting `vota` alone did not help, because Cc sits behind Rz with a 20 us time constant. The preset now ties both `vota` and the Rz-Cc node `vcz` to the replica voltage. Run: scratch transients, tt.

### Preset off by 240 mV at the fast corner
The first replica ran at 20 times the reference density on short devices and took its current from an rhigh resistor across the replica voltage. At ff, 125 C the current was three times the low corner's, the replica voltage was 240 mV below the operating point, and the OTA needed 40 us of slew. The replica now uses the same channel lengths as the devices it copies and runs at 10 uA from an rppd resistor and an NMOS sink, which also pulls Cc down at about 1 V/us. Run: scratch transients at ss, -40 C, 3.0 V and ff, 125 C, 3.6 V.

### Gate buffer gain
The buffer's bias is a copy of the reference, so it follows `vgp` and the buffer gain is about 0.7, not 1. The first crossover came out at 6.9 kHz. The OTA division went from 20 to 5 and Cc to 14 pF. Run: scratch AC loop break, tt.

### Phase margin of 44 degrees at ss_cold
With Rf in rhigh the second ripple pole moved down by 44% at the slow cold corner while the crossover rose to 40 kHz. Rf is now rppd, and Cc went from 12 pF to 14 pF with Rz rescaled. Run: `signoff sim signoff/jointbias.toml loop --corner ss_cold`, schematic.

### Kick oscillation at ff, -40 C
The steady deck at ff, -40 C read +92%. The kick comparator's load, rhigh of 4 MOhm, let the sensed copy of the reference current cross its threshold near the operating point at that corner, so the kick fired and released every few microseconds. The load is now 8 MOhm, which halves the current at which the comparator trips. Runs: `signoff sim signoff/jointbias.toml steady --corner ff_hot --at temp=-40`, schematic, before (+92%) and after (+0.19%).

### Icarus co-simulation cannot run twice
The wake-up and start-up decks run several transients in one ngspice process. After `reset` the Icarus co-simulation printed "This VVP simulation has already run and can not be reused" and READY stayed low. The sequencer now runs through Verilator (`vlnggen`), whose model is rebuilt at each reset. Run: `signoff sim ... wakeup --corner tt`, schematic.

### Operating point at -40 C
The power-down operating point did not converge at -40 C (gmin and source stepping both failed). The transient decks now start from zero with `uic` and bring the supplies up in 1 us with PD high, which is also how the macro powers up. The AC loop bench keeps its operating point and uses `rshunt` of 1 TOhm (3 pA at most per node). Run: `signoff sim ... steady --corner tt --at temp=-40`, schematic.

### Timestep too small
Transients stopped with "timestep too small", always near an edge of CLK or PD, with the trouble node at the CLK or PD pin, at a node of the level shifters, or with no node named. Four causes were found. The last whole sign-off run still had four runs stop this way (two mismatch samples of the steady deck, and the start-up deck at tt with both ramps), so the list below is not the whole story.

- The bench driver was a kit buffer, and the first failures named its inner node. The driver is now a source that follows VDD12, with 1 kOhm of output resistance. Run: the steady deck at tt, -40 C, by hand.
- The clock generator alone, at ff, 125 C, stopped at PD release. Without the VDD12 detector's limiter (twelve 0.3/10 PMOS in series) it ran through 200 us, and so it did with 1 fF of wiring on each series node, which the schematic now carries. A cshunt of 0.1 fF on every node covers the rest of the bare junctions. Runs: standalone clkgen decks at ss, -40 C and ff, 125 C.
- The bench drivers fed the CLK and PD pins through 1 kOhm into 20 fF, a 20 ps time constant against steps of a nanosecond, which trap integration does not damp. Four of thirty mismatch samples of the steady deck and the start-up run at ff, 125 C with the 1 us ramp stopped at a CLK edge, always with the CLK pin as the trouble node. A cshunt of 1 fF on every node moved the failures to other runs. With 1 pF at the pin (pad, wire and pin, 1 ns with the driver) seven of the eight failed run folders of two whole sign-off runs ran through when run again by hand, and the wake-up deck at tt did not. In the next whole run, mismatch samples 4 and 23 and the start-up deck at tt still stopped at a CLK edge.
- Once Newton failed at one point, each cut of the step made the next attempt harder, down to steps of 1e-19 s. With abstol at 10 pA instead of 1 pA, the wake-up cases 2 to 4 and a mismatch sample of the steady deck, which had failed this way, ran through, but the start-up deck still failed at tt with the 200 us ramp. At 100 pA that run went through too. We take this to be rounding noise in the device charges divided by the tiny step, which exceeds abstol, but that was not shown directly.

With KLU, pivot and gmin settings the same decks failed at the same time point, and with gear integration three of nine steady runs failed at other edges. The simulator setting was then trap integration, reltol 1e-3, vntol 10 uV, abstol 100 pA, rshunt 10 TOhm and cshunt 0.1 fF. The loop bench sets abstol back to 1 pA for its operating point. rshunt stays that high because power-down current is read from the supply, and 1 TOhm would already add 0.7 nA at 3.6 V.

With the core drawn, the whole CI run had ten runs stop. The steady deck at tt reproduced its stop by hand at the same time point (75.5748 us), which made it possible to save every node up to the stop. Three physical causes were found and fixed, each described in its own note below: long-channel gates of the clock generator switched by fast edges, the limiter chain of the VDD12 detector enabled by a fast edge, and output meters held at 1.5 V before the supply was up. After these fixes one run of 32 at tt in the steady deck still stopped (mismatch sample 12), and the 1 ms late-clock case of the wake-up deck stopped once in an earlier form of the deck. Both stopped exactly at a rising edge of the CLK source, after a quiet stretch of 20 ns steps, with the CLK pin named and no node out of its rails at the last accepted point. A limit of 100 Newton iterations per point instead of 10 stopped at the same point. With gear integration both cases ran through, but one of the first 19 mismatch samples of the steady deck then stopped during the supply ramp (that population was not finished). Saving every node up to the stop of the steady deck at ff, -40 C, with a smooth clock in place of the pulse source, showed trap ringing: in the quiet stretch before the edge the level shifter, the 1.2 V input stage and `pd_hv` alternated in sign at every 20 ns step (`clk12` ±2.7 mV, `clk_hv_n` ±0.8 mV), the undamped error of trapezoidal integration on nodes whose time constants are picoseconds. A clock whose edges were a smooth function of time (no source breakpoint) stopped at its rising edges too, and `xmu` of 0.4 left the run unchanged to the step. The final design with trap, in a run of every bench at every corner that was stopped after the steady and wake-up decks had finished (35 runs), had three stops, all at a rising CLK edge (the steady deck at ff_hot at -40 C and at 27 C, and the wake-up deck at tt in its late-clock case). Gear integration damps that error, but the same set of runs with gear had three of its first 26 runs stop: the steady deck at ff_hot, -40 C, again at a rising CLK edge, the steady deck at tt during the 1 us supply ramp (in an earlier gear run a regenerative node rose by 0.4 V within one 20 ns step there), and the wake-up deck at tt, in three of its four cases. The ringing is therefore not the cause, and the project stays with trap, which also takes fewer time points. What the stops have in common is that once Newton fails on a step, every shorter step from the same point fails too, down to 1e-20 s, even where the shorter step does not reach the edge. The fast nodes of the clock generator's 1.2 V input stage and level shifter (`clk12`, `clk12_n`, `clk12_m`, `ls_foot`, `clk_hv`, `clk_hv_n`) carry 10 fF of estimated wiring each in the schematic. In the last run of every bench at every corner (`signoff sim signoff/jointbias.toml` with all nine benches, extracted core, 84 runs, section "Run time"), two runs stopped: mismatch sample 28 of the steady deck, 8.13 us into the run and 133 ns after a rising CLK edge, with the CLK pin named, and the wake-up deck at tt in its late-clock case at 1158.25 us, exactly at a rising CLK edge. The second no longer occurs, since that record now ends earlier (note "Late-clock record"); the first is listed in `signoff/pending`. `make robust` had two of its 120 short wake-ups stop the same way (section "Robustness sweep").

With the preset's bias of attempt 2 in the note "Slow wake-up at ss, 125 C" (not kept), the steady deck at ff_hot, -40 C stopped 1 ns into a rising CLK edge at 14.0 us, with the CLK pin named. By hand, the same run folder stopped earlier with tighter settings (reltol 1e-4 at 0.19 us, during the supply ramp, with the PD pin named, and a maximum step of 5 ns at 8.0 us), at the same point with gmin of 1e-10, and ran through with abstol of 1 nA or with gear integration. A stop that comes sooner as the tolerances tighten fits the reading above, that the residual noise of the device currents at very short steps exceeds abstol. abstol of 1 nA was then tried on the whole design. It moved the power-down reading at ff_hot from 11.36 nA to 11.42 nA, and in the 30 mismatch samples of the steady deck at tt sample 28 ran through but sample 25 stopped, at 11.5056 us, 5.6 ns after a falling CLK edge, with the CLK pin named. In its last accepted step (0.54 ns) the clock generator's `x` fell from 3.0 V to 2.0 V and the stack node `q_m` below it rose from 1.31 V to 2.35 V. That folder ran through with any one of abstol 10 nA, gear, cshunt 1 fF, reltol 3e-3 or vntol 100 uV. The wake-up deck at ff_hot then stopped at 1013.25 us in its late-clock case with no node named. One stop in 30 runs is the rate of the present setting, so abstol stays at 100 pA and the stops stay unexplained. The note "A NaN that every shorter step inherits" below gives what was found later: each stop is a NaN that ngspice carries from one failed attempt into every shorter one. Runs: the two run folders by hand, `signoff sim signoff/jointbias.toml steady --corner tt --samples 30` and `wakeup --corner ff_hot`, extracted core, with the preset of attempt 2.

### Late-clock wake-up case after three resets
The wake-up deck ran its four cases in one ngspice process, the 1 ms late clock last. At tt that case stopped 0.28 us after release with "timestep too small" and no trouble node, in a whole sign-off run and again by hand, while the same case alone in a fresh process ran through with every step limit tried (100 ns, 50 ns and none). That case now runs first. Runs: the wake-up run folder at tt, by hand, and `signoff sim signoff/jointbias.toml wakeup`, which then met every wake-up row at all three corners.

### Co-simulation halves the time step
ngspice cuts the truncation tolerance trtol from 7 to 1 whenever a deck holds an XSPICE device. The wake-up and start-up decks set `xtrtol` back to 7, because the bridges only carry logic levels, and the wake-up case released in the low clock phase took 180,000 Newton iterations instead of 369,000. Every whole-macro deck now instantiates `jointbias` with its sequencer, because the gear acts during the run, and every one of them sets `xtrtol`. Runs: wake-up case 2 at tt, by hand, with and without `xtrtol`.

### Start-up deck without a stop time
The start-up deck first ran an operating point to read the ramp time into its control section. With both supplies at zero that point still went through failed gmin and source stepping, and at five of six corner and ramp runs the stop time came out invalid. The stop time is now a parameter of the deck's `.tran` line, and the transients start from zero with `uic`. Run: `signoff sim signoff/jointbias.toml startup`, schematic.

### Output compliance read before settling
The output compliance bench measured its 1.5 V point 56 us after release, when at ff, 125 C the loop was still 0.6% from its final value, and read 0.87% against the 0.5% row. The first point is now read 76 us after release and the steps follow at 100 us and 150 us, and the same corner reads 0.33%. Run: `signoff sim signoff/jointbias.toml outz --corner ff_hot`, schematic.

### Loop bench with the preset still closed
The preset timer counts clock edges, and the loop bench has none. At ff, 125 C its operating point came out with the timer unfinished, the preset tying `vota` and `vcz` to the replica, and a loop gain of 2e-4. A nodeset did not hold it. The bench now ties the timer node to VDD through 1 MOhm, which carries no current in the finished state, and the corner reads 14.1 kHz and 68.7 degrees. Run: `signoff sim signoff/jointbias.toml loop --corner ff_hot`, schematic. Since the preset ends on a clocked flop, the loop and OTA benches hold the flop's master node at VDD through 10 kOhm instead, its state once the preset has ended.

### Clock generator rewritten
The first clock generator made phi1 from two ramp-and-latch delays. Its latch was the node on which the 29 us standalone run failed. Its phase part was replaced by two pairs of slow inverters (0.75/10 and 0.3/10 into 30 fF), each slow stage driven by a squared edge so that a pair adds the same delay to both edges. phi1 minus CLK duty is 0.1 to 0.4 ns and the gaps are 30 to 39 ns at tt, ss and ff (scratch deck, 30 fF loads). Its supply current is 1.8 to 2.4 uA at 1 MHz, over the 1.5 uA share of the budget, which is recorded here as a miss of the budget line (the active-current row is met with margin).

### Clock ripple on the mirror gates
After the core was drawn, the ripple deck read 7.06% at tt against the 2% row, 1.25% on the sinks and 7.1% on the sources. `VDD - vgp` stepped by about 3 mV at every phi1 edge and held between edges. The extraction showed 10.2 fF from phi1 to `vgp`, where the Metal4 trunk of `vgp` ran beside that of phi1 through four channels of the OTA. The clock trunks now keep to the west edge with the VSS trunk between them and `vgp`, and the ripple fell to 2.72%. The rest was 0.6% at 200 kHz from the supply, through 29 fF of wiring from `vota` to VSS against one 0.25 pF unit of C2 to VDD, and 0.6% at 1 MHz from Cz's charge sharing. C2 is now four units (1 pF), which moves its pole with Cz to about 120 kHz, and the ripple is 1.11% at tt. The phase margin went from 62.4 to 56.8 degrees at tt and from 58.8 to 52.1 degrees at ss_cold. Runs: `signoff sim signoff/jointbias.toml ripple --corner tt` and `loop`, extracted core, before and after each change.

### Long channels switched by fast edges
The slow stages of the clock generator were 0.75/10 and 0.3/10 inverters driven by squared edges. When such a gate switches in a nanosecond, the quasi-static model puts some 20 fF of channel charge onto the 30 fF delay node at once, and those nodes swung from -0.77 V to 3.9 V, which forward-biases the drain junctions. The steady deck at tt (extracted core) stopped with "timestep too small" at every such edge where phi2 rose, 74 ns after CLK fell. The stages are now current-starved: the 10 um devices sit at the rails with their gates tied on, and 0.45 um switches take the fast input. The same effect drove the first node of the VDD12 detector's limiter chain to -1.2 V when its 1 ns enable edge turned on eleven 10 um channels at PD release (a steady mismatch sample stopped 8.9 ns after release). The enable pull-ups are now 2 um long with 30 fF on the enable node, and the chain nodes carry 3 fF each. Runs: the steady deck at tt and mismatch sample 2, by hand, with all node voltages saved up to the stop.

### Outputs held up before the supply
The benches held the output meters at 1.5 V from time zero while VDD ramped from 0 V. The wake-up deck stopped 0.18 us into the ramp with VDD at 0.6 V, where the sourcing outputs at 1.36 V forward-biased the output devices' drain junctions into the n-well. A next stage is supplied from the same rail, so the meters now rise with the supply (1.5 V at the end of its ramp). Run: the wake-up run folder at tt, by hand.

### Start-up on a slow VDD ramp
With VDD12 up first and VDD ramping over 200 us, the outputs stayed near zero until 125 us after VDD was full, and the start-up post failed at tt. Nothing held the macro in power-down while VDD was low, so the preset timer counted its clocks on a VDD of about 1.3 V and the loop restarted with no current, which only the 15 nA kick recovers. Run: `signoff sim signoff/jointbias.toml startup --corner tt`, extracted core. The clock generator now has a VDD detector that pulls `pd_ls_n` low beside the VDD12 detector, so `pd_hv` stays high until VDD exceeds VDD12 plus two PMOS gate-source voltages. DC sweeps of the clock generator put the rising threshold at 2.43 V at tt, 2.52 V at ss_cold and 2.22 V at ff_hot, with 50 to 90 mV of hysteresis, and 2.84 V at ss, -40 C with VDD12 at 1.32 V. Its header is off in power-down, and it draws 30 to 110 nA while running. Its sense node needs a pull-down while the header is off: left floating, it sat at 1.45 V, and the tt start-up with VDD first stopped with timestep too small when VDD12 came up. The same start-up run then met its row with both ramps and READY margins of 46.6 us or more.

### Kick during power-down
When the end of the preset moved to a clocked flop, the kick's enable no longer included power-down, and the kick sank current from `vcz` while the macro was powered down. A third series device gated by `pd_hv_n` takes it out, and the power-down deck reads 11.4 nA at ff_hot against the 200 nA row. Run: the run of every bench at every corner (section "Run time"), extracted core.

### Late-clock record
The wake-up deck's case with CLK starting 1 ms late ended at 1170 us. At tt it stopped at 1158.25 us, on a rising CLK edge 148 periods after the clock started, with "timestep too small" and no node named; READY had risen at 1110.25 us and the outputs had settled within 20 us of the first edge. The record now ends at 1140 us, which still leaves the post its 20 settled periods and READY. The tran line gives its maximum step, so the steps up to 1140 us are those of the run that stopped later, and the deck at tt then met function_typical (0.72%), wakeup_settle (0.006%) and ready_never_early (46.6 us). This moves the end of the record away from the stop; it does not explain the stop. Run: `signoff sim signoff/jointbias.toml wakeup --corner tt`, extracted core.

### Operating point with the VDD detector
After the VDD detector went into the clock generator, the loop bench at tt and ss_cold failed its own check (the DC reference current 59% and 47% under f·C·Vref), and all 30 samples of the OTA bench failed or gave no operating point. Every gmin and source step failed, and the transient fallback returned a state with the loop still slewing. The loop deck at tt with the earlier clock generator converged by gmin stepping, and so did the new one with the detector's pull-down on `pd_ls_n` taken out, so the detector's hysteresis loop is what Newton could not follow. Nodesets on the detector's nodes, a larger gmin, more gmin and source steps and a ramped transient operating point (`optran`) did not help. Both DC benches now hold the detector's output `vdd_low` at VSS through 10 kOhm, its state at any VDD above the threshold; it carries 1.4 nA there. The loop bench then reads 21.6 kHz and 56.8 degrees at tt, 26.7 kHz and 52.1 degrees at ss_cold and 15.6 kHz and 62.6 degrees at ff_hot, and the OTA offset is 1.41 mV at three sigma from 30 of 30 samples. Runs: the loop run folder at tt by hand, then `signoff sim signoff/jointbias.toml loop ota`, extracted core.

### Slow wake-up at ss, 125 C
The steady deck reads -11.4% at ss, 3.0 V, 125 C, where the other eight corner and temperature points read 0.54% to 0.89% (readings taken before the deck checked its settling, note "Steady readings before settling"). Saving the loop nodes showed that the loop had not settled when the deck reads, 80 to 100 us after release: the preset leaves `vgp` at 2.203 V against a final 2.157 V, so the output starts 26% low; `vsc` follows that current down with the node pole (Ch over f·C, 20 us), and the OTA then moves `vota` at about 0.6 mV/us, which is about 9 nA into Cc. The same deck run by hand to 400 us passes its final 1.096 uA at about 130 us, reads 1.131 uA at 150 us and holds +0.64% from 200 us on. It is one failure with two parts: the preset's replica does not track the loop's need at hot, slow silicon, and the OTA's output current (a sixth of the folded branch) is small. The preset's replica current is Vgs/R of a wide NMOS across an rppd resistor, and a DC deck of that bias alone against f·C·Vref (scratch deck, `signoff sim` at the three corners and three temperatures) reads -27% at ss, 125 C, -17% at tt, 125 C and +23% at ff, -40 C, but -8.8% at ss_cold, -2.7% at tt and -4.1% at ff_hot: the pairing of slow devices with the cold end and fast ones with the hot end hides a temperature coefficient of about -0.17%/K. Attempt 1, not kept: rhigh, whose resistance falls with temperature, in place of the rppd resistor or in series with a shorter one. rhigh alone turned the coefficient positive and spread the corners from -35% to +74%; rppd of 45 um in series with rhigh of 4 um moved each corner by 3.5 to 11 points over temperature but spread the corners from -18% to +31%, so the worst case over corners and temperatures grew. The accuracy row at that point stays in `signoff/pending`; the wake-up rows are run at ss, -40 C and do not see it. Runs: the steady run folder at ss_cold, 125 C, by hand, to 50 us with the extracted core, the schematic core, and the schematics of all four blocks from the commit before the VDD detector; all three read `vsc` of 0.42 to 0.43 V at 40 us, so the failure is older than that change.

Attempt 2, not kept: MBA of 16.5/5 in place of 80/5, with RB of 91 um in place of 75 um. A DC deck places a copy of the preset's replica beside the closed loop at its operating point and reads the replica voltage against the loop's `vota` (scratch deck, the three corners at -40, 27 and 125 C). With 80/5 the difference runs from -33 mV (ff, -40 C) to +71 mV (ss, 125 C) and rises by 40 to 57 mV from -40 to 125 C at each corner. At 16.5/5 the bias runs at a density where the Vgs/R current and the replica diodes drift together, and the drift at tt fell from 48 mV to 17 mV. The corners still lie about 30 mV apart, because rppd and cap_cmim spread in opposite directions, so the whole range was -43 to +38 mV. The steady deck then met the accuracy row at all nine points (+1.71% at ss, 125 C, -2.69% at ff, 125 C, +1.96% at ff, -40 C, the rest 0.64% to 0.75%), but at ff_hot itself the preset moved from +7 mV to -37 mV. There the start-up deck overshot by 52% and settled 95.6 us after release with the 1 us ramp, and with the 200 us ramp it did not settle within its record. The same DC deck with an ideal resistor of k/(f·C) in place of RB, which a switched-capacitor bias would give, narrows the range to -25 to +16 mV. That bias was not built, because the preset lasts only four to five clock periods, too short for it to settle.

Attempt 3, not kept, made on top of attempt 2: the OTA's folding sinks at 0.70 of the tail instead of 0.54 (MSBP 21 um wide instead of 16.2 um). With the sinks just above half the tail, the input device that takes the whole tail pushes the excess into the other side, so the active folded branch carries only twice the excess of the sinks over half the tail, and the output slews at a sixth of that (about 11 nA at ss, 125 C). At 0.70 the output slews at about 67 nA. With both changes the steady deck read +0.02% at ss, 125 C and +0.59% at ff, -40 C, and the loop bench 30.4 kHz and 53.0 degrees at ss_cold. The OTA offset, however, came to 4.94 mV at three sigma (sigma 0.97 mV, mean about -2 mV) over 30 samples at tt against the 1.5 mV row, because the mismatch and systematic imbalance of the load mirrors grow with the branch current. A slew boost that acts only beyond a dead zone would leave the offset alone, and attempt 4 tried one on the schematic: a second PMOS pair of 10/10 on a quarter of the tail, each side loaded by an NMOS sink of 0.81 of that tail with a diode beside it, so that only the excess beyond about 50 mV of input (at 27 C) reached `vota`, twice over, through NMOS and PMOS mirrors. It was not kept. At tt the boost drove the current up within a few microseconds of the release while `vsc` still lagged behind it by the node pole, the output overshot, and the OTA then slewed back inside the dead zone at its own rate, so at tt `vsc` still wandered between 0.459 V and 0.512 V from 40 us to 99 us and the steady deck read +4.30%. It read -10.2% at ss, 125 C and +0.13% at ff, -40 C, and the run at ff, 125 C stopped at 92.5 us with timestep too small. A boost has to be limited in rate to what the node pole allows, or a faster mode has to last only the first tens of microseconds. Neither is built. Runs: `signoff sim signoff/jointbias.toml steady`, `startup`, `ota` and `loop` at the corners named, extracted core (for attempt 3 with the OTA redrawn by the layout script), and for attempt 4 the steady deck with `--schematic`, whose run folder at tt was run again by hand with the loop nodes saved.

Attempt 5, not kept: folding sinks at 0.70 of the tail as in attempt 3, with wider and longer mirror units so that the load mirrors stay matched at five times the branch current. The OTA alone at ss, 125 C, with `vsc` swept against VREF and `vota` held at its operating point, puts out at most 14.6 nA either way, reached within 25 mV of input, so at that corner the slew is about a sixth of the folded branch's swing, as attempt 3 found. A 1 mV source in series with the gates of each device group (OTA run folder at tt, nominal models, by hand) gives the input-referred weight of its threshold: 1.00 for each half of the pair, 0.40 for each folding sink, and 0.06 to 0.07 for each load mirror device (MD1, MD2, MPX, MDN, MON, MOP). Weighted with the kit's threshold spread this gives 0.34 mV of sigma, of the 0.43 mV measured over 30 samples (width, length and mobility spread make up the rest), with MDN, MD1, MD2, MPX and the two sinks at 0.12 to 0.15 mV each. At sinks of 0.70 the mirror weights rise to 0.23, since they scale with the branch current. Mirror units of 1.5/10 (PMOS) and 1/10 (NMOS) in place of 0.5/10 took the mean offset from -2.13 mV to -0.23 mV but left sigma at 0.86 mV, so the offset read 2.80 mV at three sigma; units of 1/10 and 0.7/10 read 3.09 mV. Longer units (2/40 and 1.5/20, or 1.5/30 and 1/20) read 3.95 and 3.91 mV, and their gate capacitance on `m1`, `m2` and `n1` put poles close to the crossover: the loop bench's phase margin fell to -11.7 and 12.9 degrees at ss_cold. The offset that the loads add grows with the ratio of the OTA's largest output current to its Gm, so a faster slew of this kind needs better-matched loads, and better-matched loads are slower nodes. No size met the 1.5 mV row with a usable phase margin, and the accuracy row at ss, 125 C stays in `signoff/pending` after these five attempts. Runs: `signoff sim signoff/jointbias.toml ota --corner tt --samples 30 --schematic` (base design 1.40 mV, mean -0.11 mV, sigma 0.43 mV) and `loop --corner ss_cold,tt,ff_hot --schematic`, on copies with the sizes named; the DC sweep and the 1 mV sources on the OTA run folder, by hand.

With the two gears and the bias start-up of the note "OTA dead after the preset", the steady deck with the gear driven by hand settles within 1% 34.5 us after release at ss, 125 C and reads +0.011% against f·C·Vref, with 0.013% between its last two windows (schematic core). The extracted core has not been run with them, since the drawn core lacks the gear pin.

### Steady readings before settling
The steady deck averaged the outputs from 80 to 100 us with no check that they had settled, so its accuracy figures at some points came from outputs still on their way. It now reads ten whole periods from 90 us, and its post fails unless the ten periods before agree within 0.05%, as the line and compliance decks do. Run over the nine corner and temperature points, the check refused five readings: tt at 125 C (+2.8% from one window to the next), ss_cold at 27 C (-0.26%) and 125 C (+2.6%), and ff_hot at -40 C (+0.49%) and 27 C (-0.15%). The other four read 0.65% to 0.78%. The same decks run by hand to 300 us show slow wake-ups, not an oscillation. At tt, 125 C the preset leaves the output 16% low, the OTA output slews, the output passes its final value at about 95 us and overshoots by 5%, and it stays within 1% from 114 us after release, at +0.67% against f·C·Vref. At ff_hot, -40 C the output starts high, undershoots and stays within 1% from 85 us, at +0.82%. The preset's error follows temperature (note "Slow wake-up at ss, 125 C"), and each corner's own temperature pairs slow devices with the cold end and fast ones with the hot end, so the wake-up rows, which run at those three points, do not see it. READY rises about 101 us after release whatever the temperature, so at tt and ss, 125 C it would come before the outputs have settled. The accuracy row has no value at the five points, the wake-up beyond 100 us at tt and ss, 125 C is listed in `signoff/pending`, and the deck keeps its 100 us record, since reading every point settled would take about 220 us and add about 2.5 hours of CPU to each whole run. Runs: `signoff sim signoff/jointbias.toml steady --samples 0`, extracted core, and the run folders at tt, 125 C and ff_hot, -40 C by hand to 300 us with the loop nodes saved.

### Well ties of the input pair
Four 60 um segments of one side of the OTA pair in a single guard ring put P+ diffusion more than 20 um from the nearest well tie (rule LU.a). Each side is now drawn as two devices of two segments, each in its own ring. Run: `signoff run signoff/core.toml` (DRC).

### One-flop fault after the gear output
The planted fault `tests/faults/sequencer_one_flop.patch` no longer applied with `git apply` once the gear flop was declared beside the READY flop, and `patch -p1` took its first hunk only with fuzz and left the gear flop's condition on `sync[1]`, a bit that the faulty one-flop `sync` does not have. The patch was made again from the new RTL and cuts the synchroniser in the gear flop's condition too. The `logic` bench on a copy of the project with the patch applied then missed logic_bench with 25 failed checks. Run: `signoff sim signoff/jointbias.toml logic` on that copy.

### Gear output unused in the model
The real-number model connects the sequencer's `fast` only so that the sequencer testbench can read it, because the model's OTA has no slew limit. The Verilator lint of the measurement tests (`-Wall`) then stopped on an unused signal. The declaration is wrapped in a lint pragma. Run: `build/venv/bin/python -m pytest -q tests`.

### Wake-up stop while the OTA comes alive
The wake-up deck at tt with the gear's plumbing (schematic core) stopped in its first case, CLK 1 ms late, at 18.95 us with "timestep too small" and no node named. The other three cases ran through. The case alone in a fresh process stopped at the same point, and with every node saved its last accepted steps show the OTA's stack node `op[2]` alternating (2.517 V, 2.446 V, 2.581 V) while the folding-sink gate `vbn` reached 0.86 V and the folded branches began to conduct (design review, R22). No node of the gear shifter or the sequencer moved, and `fast_hv` sat at 3.3 V. The same case run only to 19 us went through. The commit before the gear output, built apart and run with the same command, stopped in the same case at 18.85 us with the PD pin named, so the stop is older than the gear output. This is the class of stops in the note "Timestep too small", here at the point where the OTA wakes, and it is not mended. Runs: `signoff sim signoff/jointbias.toml wakeup --corner tt --schematic` (run folder `build/runs/wakeup_tt`), and case 4 by hand in `build/scratch/wakeup_case4`.

### OTA dead after the preset
With the wake-up deck's gear signal driven by hand (a scratch copy of the steady deck in which `fast_hv` follows VDD until 26 us after release, schematic core), the OTA of the first drawn design stayed dead for several microseconds after the preset ended at 8.5 us. At tt the folding-sink gate `vbn` was 0.23 V at the end of the preset (1.11 V final), `vt` 0.62 V (1.29 V), `vcp` 2.65 V (2.19 V), and the mirror diode `m1` sat near VDD until about 14 us. At ss, 3.0 V, 125 C the same nodes took until 20 us and the output sat 25% low until the gear change. The bias nodes are charged from `vgp` by currents of a fraction of a microampere into picofarads (about 10 pF on `vbn`, 15 pF on `vt` through the pair's gates), and `vgp` itself only comes down during the last two microseconds of the preset.

The OTA now charges each bias node from `vgp` while `sc_hold` is high, at thirty times its own current and at its own density, so that a node ends the preset where its diode puts it for the `vgp` of that moment and follows the tail, never a fixed voltage. Each boost runs into a node of its own that a switch joins to the bias node, so the boost devices' channel charge stays off the bias node when the switch opens, and a rail clamp holds that node while the boost is off. The tail boost (thirty tails) is sunk by a dump at the pair's density with its gate on VREF, switched at its source. `vbn` gets two more things. A matched charge of ten times MSBP stays on through the whole fast gear, because `vgp` still moves after the preset (by up to 125 mV at ss, 125 C, the preset's own error) while the sinks' gates alone settle in about 7 us. An unmatched charge of thirty times MSBP during `sc_hold` makes `vbn` lead the tail at the end of the preset, because a lagging `vbn` leaves the sinks below half the tail and the folded branches off. It comes back to within about 50 mV of its operating point 0.5 us after the preset. Nothing of this draws current in power-down, where `vgp` is at VDD. The power-down deck reads 16.6 nA at ff_hot (11.3 nA before, row 200 nA) with `fast_hv` open, and 16.7 nA with it held at VDD as in power-down. The macro's supply current in the OTA bench at tt is 7.69 uA in the normal gear, as before, and 14.7 uA in the fast gear.

Runs of the scratch steady deck (schematic core, OTA netlist with a zero-volt source in series with its output, node voltages saved), at the end of the preset. The operating point is that of the OTA alone, in the fast gear, at the `vgp` and `vota` of that instant.

| node | tt, 27 C: end of preset | operating point | ss, 3.0 V, 125 C: end of preset | operating point |
|---|---|---|---|---|
| `vgp` (final) | 2.472 V (2.435 V) | | 2.283 V (2.159 V) | |
| `vt` | 1.237 V | 1.262 V | 1.132 V | 1.146 V |
| `vbn` | 1.435 V | 1.048 V | 1.240 V | 0.957 V |
| `vcn` | 1.415 V | 1.451 V | 1.223 V | 1.251 V |
| `vcp` | 2.286 V | 2.264 V | 2.097 V | 2.066 V |
| `m1` (fast-gear diode) | 1.18 V, 2.18 V 1 us later | | 2.38 V, 1.85 V 1 us later | |

| OTA output current after the preset | tt, 27 C | ss, 3.0 V, 125 C |
|---|---|---|
| 0 to 0.5 us | +7.7 nA mean, -122 to +92 nA | +44.5 nA mean, -34 to +136 nA |
| 0.5 to 1 us | -11.7 nA | +9.8 nA |
| 1 to 2 us | -13.1 nA | -7.0 nA |
| 2 to 5 us | -9.9 nA | -17.8 nA |
| 5 to 10 us | -3.3 nA | -27.3 nA |
| 10 to 20 us | +0.3 nA | -31.4 nA |

The folded branches conduct from the end of the preset at both points. The NMOS half of the output (`n1`) follows about 0.4 us later at ss, 125 C, which makes the common-mode step of the folded branches show as the output current of the first half microsecond, about 22 fC on Cc in all. Attempts on the way, each with the OTA's nodes saved, none kept:

1. Matched boosts of seven times, switched at the sources of the boost diodes. At ss, 125 C `vbn` was 0.64 V at the end of the preset, the folding nodes rose to 1.0 V, the cascodes MC1 and MC2 cut off, and the OTA stayed dead until 20 us.
2. Thirty times in the same form. The run stopped with timestep too small at 8.507 us with `vcn` named until each switch node got 2 fF of estimated wiring. Then `vcn` dropped by 110 mV when the preset ended, from the channel charge of the boost diodes, and at ss, 125 C the OTA was dead until 13 us. With each boost joined to its node by a switch it was still dead until 11 us. `vgp` was 125 mV above its final value at the end of the preset and kept moving, and `vbn`, left to its own diode, lagged the tail.
3. The `vbn` boost kept through the fast gear. The OTA was dead from 8.6 us to 9.3 us at ss, 125 C. The dump, switched at its drain, drew 1.6 uA from `vt` for 0.5 us after the preset while its channel filled, and the pair's own stack (four 60/10 segments) then delivered more than the sinks took. Switched at its source, the dump left `vt` alone, but `vbn` still lagged the tail by 100 mV at the end of the preset. The unmatched charge of `vbn` cured that. Ten times in place of thirty for the fast-gear part (14.7 uA in place of 26.6 uA in the fast gear) kept it cured, while ten times for both left the OTA dead for 1 us at ss, 125 C.
4. The operating point of the OTA bench failed at ff_hot, -40 C and in one mismatch sample, with the boost nodes left to leakage. The rail clamps and a nodeset of the OTA's bias nodes in the DC benches fixed it in all 9 points and 30 samples. A clamp on the fast-gear boost node, gated like its join switch by `fast_hv`, drew 65 uA in power-down while `fast_hv` is left open in the whole-macro benches, because both switches then conduct. That node has no clamp.

Runs: scratch copies of the steady deck at tt and ss_cold at 125 C with `fast_hv` driven, run by hand on the OTA of each attempt; `signoff sim signoff/jointbias.toml ota --corner tt,ss_cold,ff_hot --at temp=-40,27,125 --schematic` and `--samples 30`; `signoff sim signoff/jointbias.toml pd --corner ff_hot --schematic`.

### Fast gear and its offset
In the fast gear the folding sinks carry 0.84 to 0.92 of the tail over the nine corner and temperature points (0.88 at tt), from an extra string of eleven 2.4/10 segments on each side whose switch sits at its source. The folded branches then carry about 0.38 of the tail instead of 0.04. The first cut read -8.2 mV of offset in the fast gear against -0.08 mV in the normal gear (OTA bench, tt, schematic). At eight times the branch current the diode MD1 ran at 0.24 V of drain voltage while its copy MOP sat at 0.32 V, because the output cascodes ran at a sixth of the density of the diodes' cascodes. With the cascodes at equal density the step between the gears was still 1.2 to 1.4 mV at all nine corner and temperature points. A DC check of the stacks alone showed why: the NMOS copy of twelve 0.5/10 segments passes 1.6% more than a sixth of the diode of two segments once the gate is at 1.15 V, and 0.2% at 0.7 V, so the ratio of a stack depends on its inversion level.

Dividing by parallel units instead (diodes of six units, copies of one) made the step smaller than 0.3 mV, but the normal gear's offset sigma rose from 0.43 to 0.50 and 0.54 mV (mean plus three sigma 1.59 and 1.73 mV against the 1.5 mV row), since the diodes then run at a sixth of the density with a higher gm/I. What we kept is halfway. The PMOS diodes are three 0.5/10 units in parallel against a copy of two in series, and the NMOS diode is three strings of two against a copy of four, so each stack ratio is two, not six. The step is now -0.24 to +0.20 mV at the nine points, and the normal gear's offset went down, as the table shows. The same change raised the poles of the mirror nodes and gave about 6 degrees of phase margin at ff, 3.0 V, -40 C (next note).

| figure (OTA bench, schematic) | normal gear | fast gear |
|---|---|---|
| offset at tt, nominal | -0.048 mV | -0.081 mV |
| offset over the nine points, nominal | -0.095 to -0.034 mV | -0.323 to +0.135 mV |
| offset, 30 samples at tt, mean and sigma | -0.114 mV, 0.384 mV | -0.203 mV, 1.247 mV |
| row ota_offset (3 sigma about the mean) | -1.267 mV (1.40 mV before) | |

The step between the gears over the 30 samples has a mean of -0.09 mV and a sigma of 0.92 mV. Runs: `signoff sim signoff/jointbias.toml ota --corner tt --samples 30 --schematic` and the nine points as above.

### Phase margin at ff, 3.0 V, -40 C
The loop bench's rhigh stand-in for Rz puts the pole of C2 at f·Cz/(2π·C2), 119 kHz. The real Cz shares its charge with C2 once a period and leaves 4/7 of the difference, which is a pole at f·ln(1 + Cz/C2)/2π, 89 kHz. The post now multiplies the measured loop gain by the ratio of the two poles before it looks for the crossover, and then takes off the half-period sampling delay as before. It prints both corrections in degrees (`sampled_cz_deg`, `sampling_delay_deg`). With the first drawn design on the schematic this reads 57.0 degrees at tt, 51.9 at ss_cold, 63.3 at ff_hot and 42.2 degrees at ff, 3.0 V, -40 C (crossover 33.4 kHz).

A PTAT share of the tail did not flatten the crossover. With half of the tail from `vgp` and the rest from a ΔVgs cell (eight NMOS against one over 400 um of rppd), the crossover at ff, 3.0 V, -40 C over that at ss, 3.0 V, 125 C came out 2.540, against 2.545 without it. Three things add up. The pair's Gm goes only as the tail current to the power 0.58 at its inversion level (the whole tail cut to 0.88 moved the crossover by 7.2%), the cell's current rose only as T to the power 0.53 because its own ΔVgs shrinks as its current grows, and f·C·Vref already gives the cold corner 0.82 of the hot corner's tail through the capacitor corners, while rppd's corners move the PTAT share the other way. Even a wholly PTAT tail would only reach the ratio that the capacitor corners give today. A shorter pair (two 60/10 or 120/10 segments a side) did not help either. The pair's transit lag at the crossover is mostly returned through its own input capacitance at `vsc`, and the higher Gm raised the crossover to 42 and 49 kHz (37.3 and 29.1 degrees, the second with Cc and Cz at 80 and 4 units). What helped is the change of the load mirrors in the previous note. Their diodes run at a lower density, so the mirror poles move up without more branch current.

| corner (schematic) | crossover, normal gear | phase margin | crossover, fast gear | phase margin |
|---|---|---|---|---|
| tt | 21.6 kHz | 62.6 deg | 21.4 kHz | 65.1 deg |
| ss_cold | 26.4 kHz | 57.6 deg | 26.2 kHz | 60.2 deg |
| ff_hot | 15.7 kHz | 68.2 deg | 15.3 kHz | 71.0 deg |
| ff, 3.0 V, -40 C | 32.5 kHz | 50.2 deg | 32.0 kHz | 53.8 deg |
| ss, 3.0 V, 125 C | 12.9 kHz | 72.6 deg | 12.8 kHz | 74.5 deg |

Both corrections are included. At ff, 3.0 V, -40 C they take off 5.8 and 4.8 degrees. The crossover of the normal gear at ss, 3.0 V, 125 C stays above the 12.5 kHz that its settling needs. Runs: `signoff sim signoff/jointbias.toml loop --corner tt,ss_cold,ff_hot --schematic`, the same with `--at temp=125`, and `signoff sim benches/crossings.toml loop --corner ff_cold_low --schematic`.

We checked the correction once with a transient loop injection at tt, in a scratch copy of the steady deck with the clock running (schematic core). Three sine sources of 1.5 mV at 15, 20 and 30 kHz in series between `vota` and the gate buffer, started at 100 us, gave T = -v(`vota`)/v(buffer side) from the Fourier components over 200 to 400 us. The loop bench is read at the same frequencies.

| frequency | transient | AC bench | AC bench, sampled Cz | AC bench, sampled Cz and delay |
|---|---|---|---|---|
| 15 kHz | 1.444, -106.9 deg | 1.468, -104.5 deg | 1.459, -106.9 deg | -109.6 deg |
| 20 kHz | 1.075, -111.7 deg | 1.094, -108.9 deg | 1.082, -112.1 deg | -115.7 deg |
| 30 kHz | 0.700, -121.7 deg | 0.722, -117.8 deg | 0.705, -122.3 deg | -127.7 deg |

The sampled Cz's pole is right within 0.7 degrees and 1% in magnitude. The half-period delay does not show in the transient, so with both corrections the bench is about 3.6 degrees on the safe side at the tt crossover. The post keeps the delay.

### Gear change and overshoot
Run with the gear driven as above (schematic core), the four points of the wake-up goals read as follows. The settling time is the end of the last 1 us window average outside 1% of the final reading (90 to 100 us), counted from release at 4 us. The jump is the largest move of that average within 15 us after the gear change at 30 us.

| point | within 1% from | 80 to 90 us against 90 to 100 us | against f·C·Vref | jump at the gear change | largest excess over the final value |
|---|---|---|---|---|---|
| tt, 27 C | 20.0 us | -0.0002% | +0.022% | +0.71% | +9.1% (sourcing, near 11 us) |
| tt, 125 C | 28.5 us | +0.010% | +0.014% | within the settling | +0.12% |
| ss_cold, 125 C | 34.5 us | +0.013% | +0.011% | within the settling | +0.10% |
| ff_hot, -40 C | 20.8 us | -0.003% | +0.058% | +1.05% | +32.7% (sourcing, 9 to 10 us) |

The first drawn design read 48, 86, 96 and 71 us there, and its windows disagreed by up to 2.6% at 125 C. Two things are left. The gear change moves the output by 0.7% at tt and 1.05% at ff, -40 C, although the two gears' offsets differ by less than 0.25 mV. The folded branches lose 0.30 of the tail at once, and the NMOS half of the output follows 0.2 to 0.3 us later than the PMOS half, so the common-mode step leaves 10 to 25 fC on Cc. A 0.25 pF cap_cmim from `m1` to VDD, which delays the PMOS half alike, cut the jump to 0.07% at tt and 0.32% at ff, -40 C, but cost 2.5 degrees at ff, 3.0 V, -40 C (47.4 degrees), so it was not kept. The excess over the final value in the first microseconds comes from the gate network after the preset, not from the OTA. At tt `vgp` overshoots its final value by 10 mV as it comes down through Rf, and at ff, -40 C the preset itself lands 30% high. Runs: scratch copies of the steady deck at the four points, by hand, with the OTA's nodes saved.

### Wire estimates refused by LVS
The two-gear schematic of the OTA carried estimated wire loads (`cparasitic`) on the gear's switch nodes `sfs1` and `sfs2` and on eleven start-up nodes. LVS of sc_core refuses ideal elements, as it did for the first drawn core, so these estimates are now out of `cells/servo_ota.sch`, and every bench takes those nodes' wiring from the extraction. Run: `signoff run signoff/core.toml --only lvs`.

### Well notches in the start-up row
The first draw of the start-up row put each 1/0.45 PMOS switch beside the wide device it serves. A short device between two tall ones leaves a notch in the shared n-well narrower than 0.62 um, and DRC found four (rule NW.b). The PMOS of that row now step down in height from west to east, the wide ones first and the switches last. Run: `signoff run signoff/core.toml --only drc`.

### Steady stop at tt with the two-gear core
With the two-gear core drawn, the steady deck at tt and 27 C stopped at 97.54 us with "timestep too small" and no node named, in both of its runs of the same deck (the typical row and the 27 C point of the accuracy row). Run again by hand with every node saved from 96 us, it stopped at the same point. That is 40 ns after a falling CLK edge, where the clock generator's `late` falls and `p2q` rises to start phi2. No node of the core moves in the last steps and no node is outside the rails, so this is the class of stops in the note "Timestep too small", met here on the nominal run. It is not mended. The record up to the stop reads +0.72% against f·C·Vref on every output over 87 to 97 us, with 77 to 87 us the same within 0.001%, and the supply draws 16.6 uA over the period from 96 us. Runs: `signoff sim signoff/jointbias.toml steady loop ota --corner tt --samples 0` (run folder `build/runs/macro_tt`), and the tt folder by hand in `build/scratch/steady_stop`.

### A NaN that every shorter step inherits
The clean-clone CI run on the two-gear design had far more stops than the 2% of earlier designs: every case of the wake-up deck at tt, the steady deck at tt and 27 C, four of the thirty mismatch samples, two start-up runs and the model bench's whole-macro run. They are deterministic: the wake-up deck at tt run again by hand stopped at the same four time points (14.2161 us in the late-clock case, 59.54, 103.54 and 102.54 us in the others). Except for the late-clock case, all of them, and all three stops of a census of 40 short wake-ups at tt (the `make robust` deck with its record taken to 70 us, VDD 3.0 to 3.6 V, release stepped across a clock period), sit 39.9 ns after a falling CLK edge, where the clock generator's `late` falls and `p2q` rises to start phi2; the census stops were all at VDD 3.3 V.

With every node saved (census run at VDD 3.3 V, release 4.25 us, by hand from 41.4 us), each period crosses that edge in steps of about 2 ns: `late` falls from 2.95 V to 1.36 V in one step, and in the next `p2q` goes from 0.62 V to 3.08 V and phi2 from 0 to 1.56 V, with `p2q` then overshooting to 3.44 V. At 42.5399 us the state at the last accepted point matched that of the period before within 30 mV, yet the next step failed at every length. With `set ngdebug`, ngspice reports every node as NaN from the first failed attempt on. ngspice's default build has no predictor: each Newton attempt starts from the last iterate of the one before, so once one attempt has produced a NaN, every shorter step starts from it and fails, down to 2.5e-20 s. That is why the earlier notes found that a stop did not depend on the step or on the tolerances. In the late-clock case, where the step at the stop was pinned at its 100 ns maximum and the step sequence therefore did not change, abstol of 1 pA or 1 nA, reltol 1e-4, vntol 1 uV, gmin 1e-11, cshunt 1 fF, itl4 of 100 and gear integration all stopped at 14.2161 us, and with `set ngdebug` that case too reported NaN. With the sequencer's d_cosim replaced by fixed sources it stopped at 13.2467 us, so the co-simulation is not the cause.

Trtol of 1 instead of 7 did not cure it: the same census with `xtrtol=1` had one stop in its first 20 runs (at 8.012 us, 12 ns after a rising CLK edge) and took 1.9 times as long. The clock generator alone (its netlist as in the macro, phi1 and phi2 loaded with 100 fF or 150 fF, VDD from 3.0 V to 3.6 V in 10 mV steps, 70 us each at tt, 122 runs) reproduced the stops: 4 of 122 stopped, at rising CLK edges and once 11 ns after PD release, each with NaN on every node. With gear integration instead of trap it stopped once in its first 48 runs, at a point where trap had stopped too. A copy of the kit's MOS model cards in a scratch folder, changed one way at a time, then showed where the NaN comes from. With the body-resistance parameters `rbulko`, `rwello`, `rjunso` and `rjundo` at zero, 0 of the 122 runs stopped. With the gate resistance (`rshg`, `rgo`) at zero instead, 8 of 122 stopped, and with the induced-gate-noise switch `swign` at zero the single case tried stopped at the same time point. The same change made only on some devices, through a second copy of the cards under other subcircuit names, narrowed it further, each time over the same 122 runs. With the body network only on the 88 switching devices removed, none stopped, and with it only on the 20 long-channel starving and limiter devices removed, one stopped in the first 27. Then none stopped with it removed only on the 38 devices of the phase chain (from `x` to phi1 and phi2), none with it removed only on 14 of those (the `a3` and `late` inverters, the phi1 and phi2 drivers, `p2q_n` and the NOR that makes `p2q`), none with it removed only on the four devices of that NOR, MQ1 to MQ4, and none with it removed only on its two series PMOS, MQ1 and MQ2. The NOR's two PMOS are in series through the stack node `q_m` (2 fF of wiring), which floats while `x` is high. With the kit's cards unchanged and the NOR's two PMOS swapped (the one driven by `late` at VDD), 3 of the 122 runs stopped, so the order of the stack is not the cure, and with 10 fF instead of 2 fF on `q_m`, 1 of 122 stopped (at 47.012 us, 12 ns after a rising CLK edge). In the kit's PSP cards the body network puts each source and drain junction on an internal node behind up to 5000·L/W ohms (167 kOhm for a 0.3/10 device). The cshunt option does not reach that node, and PSP in OSDI does not limit junction voltages between Newton iterations. The late-clock case of the wake-up deck stops while no clock runs and the NOR is still, as the OTA wakes, so at least that stop has another source, which was not narrowed. So the body network of the NOR's PMOS stack, around `q_m`, is implicated in the NaN in the clock generator alone, but the exact node that first goes to NaN was not found, and no change to the circuit, its drivers or the settings has yet removed it. The changed cards were only a diagnosis: every bench keeps the kit's model. The stops stay on the pending list. Runs: `signoff sim signoff/jointbias.toml wakeup --corner tt` (run folder `build/runs/wk_tt`), the census and clock-generator sweeps in `build/census` and `build/scratch/ck`, and the late-clock case by hand in `build/scratch/wk4`; none of them is committed.

### Power-down entered after operation
The power-down deck first entered power-down only from power-up, where the preset never runs. Entered after operation (PD released, 40 us of running, PD high again), the macro drew 1025 nA at ff_hot and 6.92 uA at tt 30 to 40 us into power-down, against the 200 nA row, and 0.73 to 17 nA entered from power-up. Nodes saved over the whole run (the start-up block's Vgs/R source and replica, `pre`, `pd_hv`, and the bias nodes `vgp`, `vota`, `vcz`, `vgn`, `vsc`) named the mechanism: when the preset ended, MBK tied the mirror gate `rc` to VDD and MBE turned off, but nothing emptied the follower's gate `rbd` on CB. The follower MBB kept conducting from VDD through MBK into RB, and `rbd` drained only through MBA, whose gate is `ra` itself, in subthreshold. At ff_hot `rbd` read 0.93 V and `ra` 0.18 V 2.5 us after the preset ended, 0.65 V when PD rose and 0.56 V 40 us later; at tt `rbd` stayed near 1.2 V and `ra` near 0.27 V, about 7 uA through RB, in operation as in power-down, since power-down holds `pre` low and so keeps that state. Fix: MBZ, an NMOS of 0.5/2 from `rbd` to VSS gated by `pre_n`, empties `rbd` whenever the preset is not running, so the source is off in operation and in power-down; it is off during the preset, and the preset starts from an empty `rbd` as it always did after power-up. With it, power-down after operation reads 20.97 nA at ff_hot, 5.48 nA at tt and 4.52 nA at ss_cold (from power-up 16.93, 0.73 and 0.39 nA). During the preset `rbd`, `vota` and `vgp` read within 2 mV of the run without MBZ and the preset ends at the same edge; the outputs over the last ten periods before PD rises moved by 0.01% or less (+1.48% at ff_hot, +1.29% at tt against f·C·Vref, 30 to 40 us after release, not yet the final value), and the VDD current over those periods fell from 11.79 to 9.86 uA at ff_hot and from 17.85 to 10.18 uA at tt. Runs: `signoff sim signoff/jointbias.toml pd --corner ff_hot` and `--corner tt` before the fix, and at ff_hot, tt and ss_cold after it, extracted core. The steady deck at tt after the fix reads 9.86 uA of VDD current over 90 to 100 us against the 25 uA row, and +0.72% at 27 C, settled by 35.1 us; at 27 C it ran through the point at 55.54 us where it had stopped on the same sources without MBZ. A change of the step sequence has moved such stops before (note "Timestep too small"), so this is not taken as a cure of that stop. Run: `signoff sim signoff/jointbias.toml steady --corner tt --samples 0`, extracted core.

### Wake-up deck cut off at 30 minutes
In the whole sign-off run of 133f2be, the first with MBZ, the wake-up deck ran through its first three cases at every corner and was cut off by the sign-off's default 30 minutes in its fourth, so the four wake-up rows had no value although nothing had stopped. Until then the deck had stopped early at tt and ss_cold, and at ff_hot had ended within the limit on a faster machine. Run alone with two others on the 8 cores, each corner took about 37 minutes and every case ended. The bench now has 90 minutes, the start-up bench 60 (its slowest run took 28 minutes in that whole run and 35 minutes, at ff_hot with the 200 us ramp, in the clean-clone CI run of 15e7bd4). The same whole run had three stops instead of fourteen: the start-up deck with the 1 us ramp at tt (121.54 us) and at ss_cold (2.896 us, during the supply ramp), and the steady deck at ff, 3.0 V, -40 C (72.53 us, where it had stopped at 53.53 us before). The stops moved with the step sequence, as in the note "Timestep too small"; MBZ is not a cure for them. Runs: `signoff run signoff/jointbias.toml` on 133f2be in the working tree, and `signoff sim signoff/jointbias.toml wakeup --samples 0 -j 3`, extracted core.

### Wake-up overshoot at ss_cold and tt
With every wake-up case running through, the overshoot goal (5%) reads 11.2% at ss_cold and 8.7% at tt. Case 1 of the wake-up deck run alone to 80 us with nodes saved (`vgp`, `vota`, `vcz`, `vsc`, `vgn`, the gate buffer's `vbuf`, `pre`, `rbd`, `vpre`, `fast_hv`, and the OTA's bias and internal nodes `vbn`, `vcn`, `vcp`, `vt`, `cz`, `op`, `f1`, `f2`, `n1`) gives the same peaks, +11.20% at ss_cold and +8.53% at tt. The preset ends at 14.5 us with `vota` and `vcz` at the replica's 1.217 V (ss_cold), 17 mV above their final 1.200 V, but the mirror gate `vgp`, which follows `vota` through the gate buffer and Rf, is still 50 mV above its final 2.020 V (2.070 V at 15.0 us; at tt 2.467 V against 2.434 V). The reference current therefore starts low, `vsc` sags to 0.467 V (33 mV under VREF; 0.481 V at tt) once the hold switch opens, and the OTA in its fast gear pulls `vota` down to 1.175 V at 23 us, 25 mV under its final value, taking `vgp` 13 mV under its own and the output 11% high; it settles from there by about 35 us, before the gear change at 40 us. So the mechanism is a `vgp` that the preset leaves unsettled, corrected by the loop with an undershoot of `vota`. The mirror bank's cascode bias nodes were not saved. No attempt has been made on it yet. Runs: the ss_cold and tt run folders of the wake-up deck from the clean-clone CI run of 15e7bd4, reduced by hand to case 1 with these nodes saved, in `build/scratch/overshoot`, extracted core.

## Loop numbers at tt

Runs: `signoff sim signoff/jointbias.toml loop` (crossover and phase margin at each corner, extracted core, before the two gears), and for Gm the same deck's operating point at tt run again by hand with a 1 kHz AC point, Gm being the OTA's output current (through the Rz stand-in and C2) over `vsc` less VREF. The schematic figures of the OTA with two gears, both corrections included, are in the note "Phase margin at ff, 3.0 V, -40 C".

| quantity | value |
|---|---|
| OTA output transconductance Gm | 0.89 uS |
| OTA supply current | 2.3 uA (the OTA alone at the loop's `vgp` of 2.435 V) |
| Cc | 60 units, 14.9 pF |
| Rz | 1/(f·Cz), Cz 3 units (0.74 pF), 1.35 MOhm at 1 MHz |
| C2 | 4 units, 0.99 pF |
| crossover | 21.6 kHz |
| phase margin | 56.8 degrees after the 3.9 degree sampling delay, and 53.4 degrees with the sampled Cz as well (3.4 degrees) |

Over the corners (same bench): 26.7 kHz and 52.1 degrees at ss_cold, 15.6 kHz and 62.6 degrees at ff_hot, before the sampled Cz was accounted for.

With the two gears and the drawn two-gear core, the loop bench gives (both corrections included; `signoff run signoff/jointbias.toml`, extracted core, on the design of the note "A NaN that every shorter step inherits"):

| point | crossover, normal gear | phase margin, normal gear | crossover, fast gear | phase margin, fast gear |
|---|---|---|---|---|
| tt | 21.3 kHz | 59.6 degrees | 21.1 kHz | 64.4 degrees |
| ss_cold | 26.2 kHz | 54.7 degrees | 25.8 kHz | 59.4 degrees |
| ff_hot | 15.4 kHz | 65.4 degrees | 15.0 kHz | 70.4 degrees |
| ss_cold devices, 3.6 V, 125 C | 12.8 kHz | 70.5 degrees | 12.7 kHz | 73.9 degrees |
| ff_hot devices, 3.0 V, -40 C | 32.2 kHz | 46.1 degrees | 31.4 kHz | 52.8 degrees |

The same run's steady deck read the outputs against f·C·Vref at eight of the nine corner and temperature points, +0.64% to +0.82% (worst +0.818% at ff_hot, -40 C), each within 1% of its final reading 19.4 to 36.3 us after release, so the loop now settles long before READY at every temperature, and +0.66% settled by 34.8 us at ss_cold devices, 3.6 V, 125 C. The ninth point (tt, 27 C) and the crossing at ff_hot devices, 3.0 V, -40 C stopped with "timestep too small" (`signoff/pending`). The same deck's overshoot over the final reading is 37.2% at ff_hot, -40 C, 24.0% at ff_hot, 27 C, 20.8% at tt, -40 C and 9.0% at ss_cold, -40 C, and under 2.4% at the other points: the preset lands high at the cold end, as the note "Gear change and overshoot" describes. The OTA bench gave 29 of its 30 mismatch samples (sample 23's operating point did not converge): offset mean 0.136 mV, sigma 0.416 mV, three-sigma bounds +1.38 mV and -1.11 mV.

## Gear signal

The sequencer's output `fast` selects the OTA's fast gear. It is the output of one flop, which the reset sets, so it is high while PD is high, while `bias_ok` is low and during the VDD12 power-on reset. Counted from the last of these releases, it falls on the 26th rising CLK edge, the one that takes the counter from 23 to 24, and stays low until the next reset. READY still rises on the 101st edge. After a PD release the last cause to go is usually `bias_ok`, which rises once the preset has brought the replica current up (4.2 us after PD fell in the wake-up deck's late-clock case at tt, schematic).

The clock generator shifts `fast` to `fast_hv` on VDD with a shifter built like the one for PD:

| device | size (W/L, um) | purpose |
|---|---|---|
| MG1, MG2 | 0.3/0.13 (lv P), 0.15/0.13 (lv N) | inverter on VDD12, gives `fast12_n` |
| MG3, MG4 | 1/0.45 (N) | input pair on `fast` and `fast12_n`, strong enough to flip the latch at a 1.08 V gate |
| MG5, MG6 | 0.3/2 (P) | cross-coupled latch loads, long so that the input pair wins |
| MG7 | 1/0.45 (N) | pulls `fast_ls_n` low from `vdd12_low`, beside M69 of the PD shifter |
| MG8, MG9 | 0.5/0.45 (P), 0.3/0.45 (N) | output inverter, `fast_hv` |
| CPU3, CPU4 | 25 fF cap_cmim each | power-up state of the latch, as CPU1 and CPU2 |

While VDD12 is absent both inputs are low, neither input device conducts, and MG7 holds the latch in the state that gives `fast_hv` high, which is the reset state of the sequencer and the fast gear. In every other state one input device holds the latch and no path conducts, so the shifter draws only leakage. In a scratch deck of the clock generator alone (CLK held low, `fast` through the bench's 1.2 V driver, schematic, `build/scratch/shifter`), `fast_hv` read 3.3 V at tt and 3.6 V at ff, 3.6 V, 125 C with VDD up and VDD12 at 0 V, then followed `fast` in power-down and while running. The clock generator's VDD current differed between the two gears by 0.08 pA at tt and 0.17 nA at ff, 125 C (4.39 nA against 4.56 nA in power-down), which is the leakage of whichever side is off.

The steady deck now writes the four output currents and prints `settle_us`, the time after release at which the worst period-averaged output last leaves 1% of its reading over 90 to 100 us. Its post reuses the period average and the settling search of the wake-up post, and fails when the record, the release time or a wake-up at release is missing. The figures in the table below come from the schematic core, and those of the drawn core with both gears are in the section "Drawn core".

Every whole-macro bench now runs the routed sequencer. The runs below are `signoff sim signoff/jointbias.toml BENCH --schematic --samples 0` (`ss_cold` and `ff_hot` through a copy of the configuration with one bench at each corner's own temperature), on the design with the gear's plumbing and the schematic core, one ngspice thread a run. Times are from the deck being written to its log being closed.

| bench | corner | figures | time |
|---|---|---|---|
| steady | tt | error 0.024%, settle_us 47.96, active current 15.92 uA | 118 s |
| steady | tt, 125 C | refused: isrc1 still moves by 1.95% between its windows (see "Steady readings before settling") | 121 s |
| steady | ss_cold | error 0.028%, settle_us 47.03, active current 19.98 uA | 128 s |
| steady | ff_hot | error 0.026%, settle_us 50.72, active current 9.75 uA | 127 s |
| wakeup | tt | **no value**: case 4 stopped at 18.95 us (note "Wake-up stop while the OTA comes alive") | 637 s |
| wakeup | ss_cold | **no value**: case 4 stopped at 1124.25 us, on a rising CLK edge, with VREF named | 853 s |
| wakeup | ff_hot | **no value**: case 3 stopped at 80.54 us, 40 ns after a falling CLK edge, no node named | 678 s |
| startup, 1 us ramp | tt | error 0.018%, settle_us 51.13, READY margin 54.87 us, overshoot 52.8% | 326 s |
| ripple | tt | 0.317% | 207 s |
| pd | tt | 0.28 nA | 18 s |
| pd | ff_hot | 11.70 nA | 18 s |
| loop | tt | 21.9 kHz, 60.1 degrees | 16 s |
| model | tt | agreement -0.035%, model -0.018% and transistors 0.020% against f·C·Vref | 145 s for the whole command |

The wake-up cases that ran through were read by hand with the wake-up post's own measure of one case. At tt, cases 1 to 3 read 0.016% against f·C·Vref, settled within 1% 47.2, 49.4 and 69.0 us after release, overshot by 10.9% to 11.5%, and READY first read above half of VDD12 at 115.0 us, 115.0 us and 160.0 us, the same time points as before the gear output. At ss_cold the four cases settled 45.2, 48.1, 76.3 and 26.6 us after their release (case 4 from its record to 1124.25 us) with READY margins of 57.2 us or more, and at ff_hot cases 1, 2 and 4 settled 50.1, 51.1 and 21.4 us after release with margins of 53.1 us or more. Run folders: `build/runs/steady_tt`, `steady_corners`, `wakeup_tt`, `wakeup_corners`, `startup_tt`, `ripple_tt`, `pd_tt`, `pd_ff_hot`, `loop_tt` and `model_tt`.

## Sequencer bench

The sequencer has a testbench of its own in Icarus, `benches/wake_sequencer_tb.sv`, which drives the real-number model (`jointbias_model`) with the RTL of `wake_sequencer` inside it, so READY and the gear output `fast` come from the sequencer while `bias_ok` and `por_n` come from the model. The bench does not trust the sequencer's view of its reset. It watches PD at the model's pin and the model's own `bias_ok` and `por_n`, takes the last of the three releases, counts the rising CLK edges after it and expects `fast` to fall on exactly the 26th and READY to rise on exactly the 101st. An edge in the same time step as the release counts as before it, as it would for a `bias_ok` that the model updates on the edge, and the bench prints a note when that happens. Besides the checks below, two monitors sample the outputs on every falling CLK edge and 1 ns after every reset, and READY also on each of its rises and `fast` on each of its falls. READY must be low in reset and up to edge 100 and high from edge 101. `fast` must be high in reset and up to edge 25 and low from edge 26. Each scenario ends with one check for each monitor that it saw no such miss. The clock starts 137 ps off the nanosecond grid, so a model that steps on a grid of whole nanoseconds never releases on a clock edge.

| scenario | stimulus | checks |
|---|---|---|
| power-up | VDD and VDD12 ramp up over 10 us with PD high | `por_n` rises, while `bias_ok`, READY and the four outputs stay at zero and `fast` is high |
| PD release | PD falls | `bias_ok` rises, `fast` falls on edge 26, READY comes on edge 101, outputs between 0.5 and 2 uA |
| VREF at 0 V | VREF at 0 V for 20 us, then 0.5 V again | `bias_ok` falls, READY falls and `fast` rises with it, `bias_ok` rises again, `fast` on edge 26, READY on edge 101 |
| VDD12 removed | VDD12 down to 0 V over 1 us, back after 10 us | `por_n` falls, READY falls and `fast` rises with it, `por_n` rises again, `fast` on edge 26, READY on edge 101, outputs |
| PD glitch with READY high | 300 ns of PD inside the low half of CLK | the glitch reaches the model shorter than a period with no edge inside, READY falls and `fast` rises during it, `fast` on edge 26 and READY on edge 101 after the last release |
| PD glitch during the count | 700 ns of PD across a rising edge, 60 edges into a count | the count reached 60, the glitch covers one edge, `fast` rises during it, `fast` on edge 26 and READY on edge 101 after the last release, READY at least 101 edges after the glitch |
| late clock | CLK held low for 50 us while PD falls | no CLK edge while held, READY low and `fast` high when CLK starts, `fast` on edge 26 and READY on edge 101 after the last release, READY at least 101 edges after CLK started |
| power-down | PD rises | READY low and `fast` high 1 ns later, outputs zero 1 us later |

The reset test, `benches/wake_sequencer_reset_tb.sv`, runs 24 copies of the sequencer alone. Each copy starts from a flop state written into it at time 0, before any clock: unknown (as Icarus leaves it), all ones, or one of six states drawn from the fixed seeds 1 to 6. Each copy gets one reset cause (PD high, `bias_ok` low or `por_n` low) at 0.1 us, held across two rising edges until 3.3 us, and READY and `fast` are each sampled 1 ns after the cause, on every falling edge up to 115 us and on every change of either. `unknown_outputs` counts the outputs, two to a copy, that were X or Z at any of those samples. A 25th copy has its READY and gear flops set to X at 50 us, after its reset has been released. Its samples are counted apart for each output, and the runner fails when the test does not see X on both, so a blind check cannot pass. The runner also fails when a start state had not reached the outputs before the reset.

`measure/logic.py` compiles both with `iverilog -g2012`, runs them, and fails on a compile error or a "sorry" from Icarus, on a run that stops or writes to stderr, on any line that is neither a result nor a count, and when fewer than the planned 56 checks, 24 cases or 5520 samples ran. It prints `failures` for the row logic_bench and `unknown_outputs` for logic_reset. The measurement tests also run the reset test on two copies of the sequencer, one whose READY flop and one whose gear flop is left out of the reset, and each reports the three copies that start unknown.

The planted fault `tests/faults/sequencer_one_flop.patch` cuts the release synchroniser to one flop and leaves both counts as they are, so `fast` falls on edge 25 and READY comes on edge 100. The bench then counts 25 failed checks (`fast` and READY one edge early after every release, both monitors in each scenario with a release, and READY 100 edges after the late clock started), and the reset test still passes.

| figure | value |
|---|---|
| logic.failures (row logic_bench) | 0 of 56 checks |
| logic.unknown_outputs (row logic_reset) | 0 of 48 outputs in 24 copies, 5520 samples |
| X samples seen on the 25th copy | 66 on READY, 66 on `fast` |
| failed checks with the planted fault | 25 of 56 |

Runs: `signoff sim signoff/jointbias.toml flow logic` (run folder `build/runs/flow_logic`), RTL with the real-number model at its tt defaults, and the fault as the same `logic` bench on a copy of the committed project with the patch applied by `patch -p1`, where the row logic_bench was missed with 25. The reset test needs only the RTL. With the model, `bias_ok` rose 0.72 us after PD fell, `fast` fell 25.68 us after `bias_ok` rose, and the outputs read 0.998 uA once READY was high.

## Run time

Time of each ngspice run, from its deck being written to its log being closed, in the run of every bench at every corner (`signoff sim signoff/jointbias.toml wakeup startup steady line outz ripple pd loop ota -j 8`, extracted core, eight runs sharing the 8 cores, one thread each). The loop and OTA figures are from the run after their operating point was repaired (`signoff sim signoff/jointbias.toml loop ota -j 8`). Each run is one single-threaded ngspice process, so these are close to its CPU time.

| bench | runs | time a run | sum |
|---|---|---|---|
| steady (9 corner and temperature points, 30 mismatch samples, one more typical) | 40 | 132 to 192 s | 101 min |
| startup (3 corners, 1 us and 200 us ramps, two supply orders a run) | 6 | 495 to 1180 s | 82 min |
| wakeup (3 corners, four cases a run) | 3 | 1075 to 1182 s | 56 min |
| outz | 3 | 627 to 658 s | 32 min |
| line | 3 | 423 to 462 s | 22 min |
| ripple | 3 | 292 to 308 s | 15 min |
| ota (30 mismatch samples, operating point) | 30 | up to 31 s | 13 min |
| loop | 3 | up to 33 s | 2 min |
| pd | 1 | 23 s | 0.4 min |
| model (3 corners; block decks, the model in Icarus and a 120 us whole-macro transient, two at a time) | 3 | 220 to 240 s | 11 min |
| flow (the stock OpenROAD flow, one thread) | 1 | 74 s | 1.2 min |
| logic (Icarus) | 1 | 1 s | 0 min |

The ngspice runs of the first nine benches add up to about 5.4 hours, which on 8 cores is at least 40 minutes of simulation (five whole CI runs, `.ci/run` on clean clones of c9dc48d, b313439, ad7e41f, c9e5c22 and 193da75, took 51, 52, 49, 57 and 61 minutes, the last with 6.1 hours of user CPU time), so the whole CI run cannot stay under 30 minutes in this form; `signoff/pending` lists that. The model bench (its model and macro runs go two at a time, so about 22 minutes of CPU at the three corners), the flow and the logic bench came later. The clean-clone CI run of d814828, the first with all of them, took 60 minutes with 5.9 hours of user CPU time, of which the spec check took 48 minutes and the planted faults 7 minutes (times from its log); the figures of the table above, except the model, flow and logic rows, are from the earlier run named above it. The whole-macro transients run at about 1.9 s per microsecond of record with the extracted core (the output compliance deck, 340 us in 627 to 658 s), so a 300 us transient takes about 9.5 minutes, against the 3 minutes planned for the first cut, which the schematic core met (2.2 minutes for 300 us in the start-up deck at tt, run by hand before the core was drawn). With the extracted core the output compliance deck has 639 nodes (the count of capacitors that cshunt adds, in its log).

The clean-clone CI run of e5d8c83, the two-gear design, took 58.8 minutes with 6.2 hours of user CPU time, of which the spec check took 48 minutes (2877 s) and the planted faults of jointbias 4.8 minutes (times from its log). Fourteen of its runs stop in ngspice before the end of their record (`signoff/pending`), so a run that ends would take somewhat longer.

The clean-clone CI run of 15e7bd4, the first in which the wake-up deck ran every case at every corner, took 127 minutes with 13.0 hours of user CPU time, of which the spec check took 104 minutes (6221 s) and the planted faults of jointbias 13 minutes (774 s; times from its log and report). Its slowest runs were the start-up deck at ff_hot with the 200 us ramp (35 minutes of CPU) and the wake-up deck, about 37 minutes a corner; three runs stopped in ngspice (`signoff/pending`).

## Clock duty

`make duty` runs the steady deck at tt with the clock at 48% and 52% duty (extracted core). The error against f·C·Vref is 0.631% at 48%, 0.724% at 50% and 0.817% at 52%, so two points of duty move the output by 0.093%, inside the 0.13% of the plan's estimate for 48% (design review, R9). Run: `make duty`.

## Drawn core

`layout/sc_core.tcl` draws sc_core in 235.4 um by 625.3 um (0.147 mm²), the unit array of C and Ch at the top, the OTA's rows in the middle and the units of Cz, Cc and C2 at the bottom. The OTA is drawn as rows of devices, each below a routing channel, with Metal4 trunks west of the rows joining a net's tracks in several channels. The two gears added 83 um of height to the one-gear core (235.4 um by 542 um).

| row | devices |
|---|---|
| 1 | tail MT and sink bias MSBP, then the input pair in its own well, M1 as two halves either side of M2 |
| 2 | bias start-up: MTD in its own well, the PMOS charge sources and their releases, the NMOS switches and bias copies |
| 3 to 6 | folding sinks MS1, MS2, MSB and the gear's MSF1, MSF2 with MSW1, MSW2, between one set of dummies |
| 7 | PMOS load mirrors and cascodes with their parallel units, the cascode bias |
| 8 | NMOS folding cascodes, bias diodes and load mirrors, and the Cz switches MSZ1, MSZ2 |

The sinks take a quarter of each chain in every row. MS1 and MS2 swap sides from row to row, so both centroids lie on MSB, and MSF1 and MSF2 sit beside their own sinks, three segments a row and two in the last, where each ends in its switch and a dummy segment. `fast_hv` enters at the west edge in the start-up row's channel and runs on a trunk beside `sc_hold`, both west of the VSS trunk with the clocks. The start-up devices wider than 16.2 um are drawn as parallel fingers of at most that width, so their width in the script is the schematic's and a change of width is one edit.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| core_function, reference current against f·C·Vref | 0.715% | 0.643% | 0.800% |

DRC and LVS are clean, and the planted fault `tests/faults/cz_switch_clock.patch` is caught by LVS (phi1 lacks a gate, phi2 has one more). Run: `signoff run signoff/core.toml` on 282850b (run folder `build/runs/core_signoff`), extracted core.

In the macro at tt (other blocks as schematics), the extracted core gives:

| bench | point | figures |
|---|---|---|
| steady | 27 C | **no value**: stopped at 97.54 us (note "Steady stop at tt with the two-gear core"), +0.72% read by hand |
| steady | -40 C | error 0.729%, settle_us 37.0, active current 19.87 uA |
| steady | 125 C | error 0.707%, settle_us 31.5, active current 11.54 uA |
| steady | 125 C, 3.6 V | error 0.711%, settle_us 31.9 |
| steady | 125 C, 3.0 V | error 0.704%, settle_us 31.4 |
| steady | -40 C, 3.0 V | error 0.725%, settle_us 37.0 |
| loop | 27 C | normal gear 21.34 kHz, 59.5 degrees; fast gear 21.11 kHz, 64.2 degrees |
| loop | 125 C, 3.6 V | 14.07 kHz, 68.1 degrees; fast gear 72.1 degrees |
| loop | -40 C, 3.0 V | 28.99 kHz, 50.7 degrees; fast gear 56.1 degrees |
| ota | 27 C | offset 0.075 mV, fast gear 0.018 mV, step at the gear change -0.057 mV |

The hot point that settled only after about 114 us with the one-gear core (note "Steady readings before settling") now settles in 31.5 us. Runs: `signoff sim signoff/jointbias.toml steady loop ota --corner tt --samples 0` (run folder `build/runs/macro_tt`) and `signoff sim signoff/jointbias.toml steady --corner tt --samples 0 --at temp=125` (`build/runs/steady_tt_125`), on 282850b, extracted core.

## Switched node of C

`signoff sim signoff/core.toml wiring` reads the capacitance-only extraction of the drawn core. The switched node (the top plates of C's eight units and the switches beside them) has 13.83 fF to ground and 0.059 fF to `vsc`. A lone cap_cmim unit drawn by the same script reads 1.096 fF to ground, almost all of it from its TopMetal1 strap to the substrate through the Metal5 sheet, so eight units alone account for 8.77 fF and the wiring beyond them is 5.06 fF. The project goal of 8 fF to ground (design review, R20) is missed on the whole node; `signoff/pending` carries that goal with the reason, and the goal on the wiring beyond the units holds it. The two-gear core left the array as it was and gives the same figures. Runs: `signoff sim signoff/core.toml wiring`, extracted core, and `signoff run signoff/core.toml` on 282850b, extracted core.

## Robustness sweep

`make robust` ran 120 short wake-ups (40 a corner at tt, ss_cold and ff_hot: release at eight points across a clock period, VDD at 3.0, 3.15, 3.3, 3.45 and 3.6 V; 18 us each, extracted core). 118 ran through, with the preset ending 4.13 to 5.01 us after release. Two stopped with "timestep too small" and the CLK pin named: at ff_hot, release at 4.25 us and VDD 3.15 V, 10 ns after release; at tt, release at 4.625 us and VDD 3.0 V, at 9.013 us, 13 ns after a rising CLK edge. So about 2% of whole-macro runs still stop, in line with two of 84 in the run of every bench. Run: `make robust` on the committed design, after the last CI run.

On the two-gear design (`make robust` on 0cdee42, after the clean-clone CI run of e5d8c83, same sweep), 116 of the 120 ran through, with the preset ending 4.13 to 5.01 us after release, and four stopped with "timestep too small". Three were at ff_hot: release at 4.375 us and VDD 3.15 V, 10 ns after release; release at 4.5 us and VDD 3.45 V, at 12.512 us, 12 ns after a rising CLK edge; and release at 4.75 us and VDD 3.45 V, at 16.512 us, the same point of its period. The fourth was at ss_cold, release at 4.125 us and VDD 3.6 V, at 8.504 us, 4 ns after a falling CLK edge. None of the four is at the phi2 edge where most stops of the longer decks sit (note "A NaN that every shorter step inherits"); these records end at 18 us, after about 14 clock periods against 60 to 160 in the longer decks.

## Crossings

`make crossings` could not run as first written: it gave `--at ramp_us=1` to every bench, and signoff refuses a parameter that a deck does not use. The target now runs the start-up deck apart. The runs below are its commands, run side by side at one core each, on the committed design with the extracted core (`signoff sim benches/crossings.toml steady loop pd` and `startup`, at each crossing corner and its temperature; steady and startup are the shortest whole-macro decks, loop and pd the only others that are short). None of the misses was mended; each stands in `signoff/pending` under a key without a colon.

| crossing | accuracy (steady) | phase margin | start-up | active current | power-down current |
|---|---|---|---|---|---|
| ss, 3.6 V, 125 C | **-9.7%**, loop not settled at the reading | 68.6 deg | **no value**: case 1 not settled within 1% by the end of its record | 12.6 uA | 2.8 nA |
| ff, 3.0 V, -40 C | 0.59% | **41.5 deg** | **no value**: stopped at 2.77 us, timestep too small | 18.4 uA | 0.5 nA |
| ff, 3.0 V, 125 C | 0.64% | 62.5 deg | 0.77%, READY margin 36.1 us | 9.6 uA | 8.8 nA |
| ss MOS, fast passives, 3.0 V, -40 C | -1.54% | 45.3 deg | 0.81%, READY margin 5.6 us | 20.8 uA | 0.4 nA |
| ff MOS, slow passives, 3.6 V, 125 C | **-43.4%**, probably the loop not settled (nodes not saved) | 66.8 deg | **no value**: case 1 not settled within 1% by the end of its record | 9.8 uA | 11.4 nA |

The two hot misses look like the slow wake-up of the note "Slow wake-up at ss, 125 C" made worse: the preset's Vgs/R current falls with temperature and with slow (high-ohmic) passives, while f·C·Vref rises with slow (large) capacitors, and the start-up deck at both points ends its record with the outputs still more than 1% from their final value. The loop nodes were not saved at these points, so that reading is an inference. The cold points have the highest crossovers (32.9 kHz at ff, 3.0 V, -40 C with 41.5 degrees; 30.5 kHz at ss MOS with fast passives, -40 C with 45.3 degrees; 26.7 kHz and 52.1 degrees at ss_cold), so the margin falls as the crossover rises; fast (small) capacitors at the cold end raise it.

## Model

The real-number model (`model/jointbias_model.sv`) is written as the macro's equations, advanced in 20 ns steps and at every CLK edge. With e = VREF + Vos - vsc, where vsc is the mean of the hold node over a period:

| equation | what it stands for |
|---|---|
| Cc·dvcc/dt = Gm·e - (Gm/A0)·vcc | the OTA integrating on Cc, with its finite DC gain A0 |
| vota = vcc + Gm·e/(f·Cz) | the switched-capacitor Rz = 1/(f·Cz) in series with Cc |
| iref = Iop + G·vota, G = 2π·fc·Cc/(Gm·R) | gate buffer and reference device, set by the measured crossover fc with R = 1/(f·C) at 1 MHz |
| Ch·dvsc/dt = iref - f·(C + Cw)·vsc·(1 - (1/2 - D)·(C + Cw)/Ch) | C with the wiring Cw of its switched node, sampled at the end of phi1, a duty D into the period |
| Iout = ratio·iref | each output with its own mirror ratio |

vcc is taken from the operating point of the block simulation, so the measured offset Vos holds there and A0 only adds the error of other operating points. The clock frequency f and the duty D are measured from CLK. At release the reference current rises to the preset current with a 1 us time constant, and the preset ends on the fifth falling CLK edge after release (4 to 5 periods), with vsc at VREF. `bias_ok` is high while the reference current exceeds half its final value at 1 MHz and 0.5 V, and `por_n` and the power-down come from the two supply detectors with their hysteresis. READY comes from `rtl/wake_sequencer.sv` inside the model. Without CLK edges for two periods the loop is held as it is. The preset time constant, the edge count and the 1 ns by which `bias_ok` and `por_n` follow their comparators are design values and were not simulated. The OTA has no limit on its output current in the model, so a wake-up there settles with the small-signal time constant alone, within about 10 us at tt. The transistors are slower: at tt the wake-up bench shows the outputs dipping by about 10% some 37 us after release and settling from about 60 us, and where the preset leaves the current far off (tt and ss at 125 C, note "Steady readings before settling") they slew for 100 us or more. The model's wake-up plot shows the sequence of READY and the causes, not the settling time, and the datasheet's wake-up curve is from the transistors.

The `model` bench (`measure/model.py`) runs at each corner, with the extracted core. It reads the capacitors of sc_core from the netlist (the unit counts of C, Ch, Cc and Cz, the wiring of the switched node, and the wiring of `vsc` to ground) and takes the unit's value from eight kit units at the corner. The block deck `benches/model/block.sp` breaks the loop at the gate buffer input as the loop bench does, with rhigh for 1/(f·C) and 1/(f·Cz). Its operating point gives the offset, the reference current and the four output currents at 1.5 V (the ratios), its AC responses give the crossover and the OTA's gain from `vsc` to `vota` at 1 mHz, and an AC short on `vota` gives Gm. The same operating point with the preset flop's master node pulled low gives the preset current. `benches/model/detect.sp` ramps VDD12 and then VDD on the clock generator alone and reads where `pd_hv` switches. The model then runs in Icarus with these parameters, and the whole macro on transistors (`benches/model/macro.sp`) with the same stimulus: supplies up in 1 us, release at 4 us, 1 MHz at 50% duty, VREF 0.5 V, outputs at 1.5 V. Both are read over 100 to 120 us and must agree within 0.05% with 80 to 100 us. The record runs to 120 us because the sinking outputs on transistors still moved by 0.084% between the two windows of a 100 us record at tt. Each corner took 3.0 to 3.9 minutes on two cores (3.8 to 5.1 CPU minutes).

Parameters, from `signoff sim signoff/jointbias.toml model --corner tt`, `--corner ss_cold` and `--corner ff_hot` (extracted core, clock generator, mirror bank and start-up as schematics). The model's defaults are the tt column.

| parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| C, eight units | 1.9827 pF | 2.1788 pF | 1.7867 pF |
| wiring of the switched node | 13.92 fF | 13.92 fF | 13.92 fF |
| Ch with its wiring | 40.03 pF | 43.95 pF | 36.11 pF |
| OTA Gm | 0.892 uS | 1.091 uS | 0.683 uS |
| OTA gain | 82.0 dB | 83.7 dB | 74.5 dB |
| offset, `vsc` less VREF | 0.042 mV | -0.015 mV | 0.082 mV |
| crossover | 21.6 kHz | 26.7 kHz | 15.6 kHz |
| ratios, sourcing and sinking | 0.99998, 1.00000 | 0.99999, 1.00000 | 0.99985, 0.99988 |
| preset current against the regulated one | -1.89% | -8.22% | -2.98% |
| VDD12 detector, rising and falling | 0.907 V, 0.610 V | 0.955 V, 0.699 V | 0.832 V, 0.474 V |
| VDD detector, rising and falling | 2.438 V, 2.347 V | 2.531 V, 2.450 V | 2.221 V, 2.110 V |

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| model against transistors (`model.agreement_pct`, row model_agreement, within 1%) | -0.009% | -0.012% | -0.002% |
| model against f·C·Vref (`model.iout_error_pct`, row model_function, within 3%) | 0.711% | 0.637% | 0.783% |
| transistors against f·C·Vref, same run | 0.720% | 0.649% | 0.785% |

Nearly all of the 0.7% comes from the wiring of the switched node (13.9 fF on 1.98 pF), which the model carries and f·C·Vref does not. The planted fault `tests/faults/sink_segments.patch` draws the second sinking copy with four segments instead of five. Applied to a copy of the project and run as `signoff sim signoff/jointbias.toml model --corner tt` (extracted core), the block simulation gave a ratio of 1.2479 for that output, and the model's output error came to 25.68%, so the row model_function was missed. The model still agreed with the transistors (-0.009%), because both carry the same slip. The [[fault]] entry reruns the bench at all three corners, which adds about 11 minutes of two-core runs to CI.

`make model-sweeps` runs the model at its tt defaults, outside CI, over clock frequency (0.5 to 2 MHz), over VREF (0.3 to 0.7 V) and through a 1 ms wake-up sequence (release, a PD pulse, VREF to 0 V and back, a VDD12 dip), and plots `doc/model_current_over_clock.png`, `doc/model_current_over_vref.png` and `doc/model_wakeup_sequence.png`. Over frequency the sourcing outputs stay between 0.705% and 0.710% above f·C·Vref, falling slightly with frequency through the OTA's finite gain, and over VREF they move from 0.717% at 0.3 V to 0.705% at 0.7 V, the share of the 42 uV offset. In the sequence READY rises 101 clock edges after each release. The same sequence built with Verilator (`verilator --binary --timing`) gave the same record as Icarus at every one of its 2000 points.

## Sequencer flow

The wake-up sequencer is placed and routed by the kit's stock OpenROAD-flow-scripts on sg13g2_stdcell. `flow/run.sh` runs the whole flow (`make finish`) in a fresh work folder on one thread, with the design's settings in `flow/config.mk` and its constraints in `flow/constraint.sdc`. `make flow` routes it in `build/flow` for the benches, and the `flow` bench routes it again in its own run folder, prints the figures below and fails unless both runs routed the same netlist.

The flow repairs and times two corners, the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty of the platform, with a 5% derate early and late on cells and nets, and it repairs hold to 0.1 ns. CLK has a 1000 ns period. PD, bias_ok and por_n are asynchronous reset causes whose release the sequencer synchronises itself, so they are held to 10 ns to every flop with no hold check, and READY is timed as read in the CLK domain with 200 ns outside the macro. `fast` goes to the gear's level shifter in the clock generator, which has no clock of its own, and gets the same 200 ns bound as READY. The setup slack therefore comes from that 10 ns bound (the recovery check at the counter's flops), not from the clock period, and `fast` has about 799 ns of setup slack at both corners. After the flow's final report a hook writes the worst slack of each corner on the extracted wiring, and `measure.flow` reads it together with the route stage's DRC report and metrics. A routing violation is a DRC marker left by the detailed router or a net that breaks the antenna rule.

Synthesis gives 44 cells (871 um², 11 flops). The gear flop is set by the reset, which the library has no flop for, so synthesis keeps its complement in a reset flop and inverts it before the output buffer. `fast` is still the output of one flop through an inverter and a buffer, so it cannot glitch. The routed netlist has 55 cells (963 um²), with the port buffers, the clock tree and one hold delay cell between the two synchroniser flops. The core is 53.76 um by 56.70 um (15 rows, 32% used) on a die of 88.32 um by 94.92 um. It can hardly be smaller, because the platform's power grid stops with PDN-0185 when the core is narrower than about 53.6 um in either direction (a core of 14 rows, 52.92 um, was refused).

| figure | limit | value |
|---|---|---|
| route_violations | 0 | 0 |
| setup_slack_slow_ns | 0 or more | 8.883 |
| hold_slack_slow_ns | 0 or more | 0.394 |
| setup_slack_fast_ns | 0 or more | 9.563 |
| hold_slack_fast_ns | 0 or more | 0.132 |

Run: `signoff sim signoff/jointbias.toml flow logic` on the design with the gear output (run folder `build/runs/flow_logic`). The flow took 51 s in the bench and 49 s in `make flow` (about 40 s of user CPU time, one thread), and both routed the same netlist. Before the gear output the bench took 68 s and 72 s in two runs, of which the flow's own steps were about 27 s (detailed routing 11 s, global routing 8 s, clock tree 4 s) and the rest the flow's make between steps. `make all` spends about 80 s more on the flow and the co-simulation library before the sign-off starts. The detailed router left 18, 11 and 2 violations after its first three passes and none after its fourth. Before the gear output it left 3 after its first pass and none after its second. The report of that first pass, from the same design with the router stopped there, is one of the test fixtures.

Every whole-macro bench simulates the routed netlist (`6_final.v`, without fill cells). The kit's Verilog flops take their clock and data from the delayed signals of their specify timing checks, which Verilator ignores (with a warning), so in Verilator they would never switch. Yosys therefore flattens the netlist into the functions of the kit's typical Liberty, and the build stops if any cell is left unflattened. vlnggen then compiles it for d_cosim as before. The clock tree buffers and the hold delay cell become plain buffers there, so the co-simulation checks the routed logic, not its timing. In a scratch deck with the wrapper `wake_sequencer_cosim` alone (kit models at tt, 1 MHz CLK), READY rose 0.8 to 1.5 ns after the 101st rising CLK edge that followed each release (PD released in the high and in the low clock phase, then bias_ok, then por_n) and fell within 2.5 ns of each cause being asserted. The RTL's library gave the same times in the same deck. With the gear output the same releases put the fall of `fast` 1.1 to 1.4 ns after the 26th rising edge and READY 1.1 to 1.4 ns after the 101st, and `fast` rose within 2.0 ns of each cause (scratch deck `build/scratch/cosim`, routed netlist of the gear output). The output vector of `wake_sequencer_pins` is {ready, fast}, and this deck is what showed that vlnggen puts `ready` on the first node of the d_cosim instance's output list.

With the gate-level sequencer, `signoff sim signoff/jointbias.toml wakeup --corner tt` (extracted core, 21.6 minutes on one core) met function_typical and function (0.716%), wakeup_settle (0.0062%), ready_never_early (46.6 us) and the overshoot goal (10.2%). READY first read above half of VDD12 at the same time points as in an earlier run of the wake-up deck at tt with the RTL's library: 115.0 us in the two cases released at 10.25 us and 10.75 us, 160.0 us with the clock 50 us late and 1110.25 us with it 1 ms late. Runs of every whole-macro bench with the gear output are in the section "Gear signal" (schematic core).
