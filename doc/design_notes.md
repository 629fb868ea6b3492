# Design notes

Short notes on what went wrong on the way and how it was fixed, then the loop numbers and the CPU time of each bench. Every figure names the run that made it. All of them come from the schematic (xschem netlists with estimated wire loads), nothing yet from an extracted layout.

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

With KLU, pivot and gmin settings the same decks failed at the same time point, and with gear integration three of nine steady runs failed at other edges. The project's simulator setting is trap integration, reltol 1e-3, vntol 10 uV, abstol 100 pA, rshunt 10 TOhm and cshunt 0.1 fF. The loop bench sets abstol back to 1 pA for its operating point. rshunt stays that high because power-down current is read from the supply, and 1 TOhm would already add 0.7 nA at 3.6 V.

### Late-clock wake-up case after three resets
The wake-up deck ran its four cases in one ngspice process, the 1 ms late clock last. At tt that case stopped 0.28 us after release with "timestep too small" and no trouble node, in a whole sign-off run and again by hand, while the same case alone in a fresh process ran through with every step limit tried (100 ns, 50 ns and none). That case now runs first. Runs: the wake-up run folder at tt, by hand, and `signoff sim signoff/jointbias.toml wakeup`, which then met every wake-up row at all three corners.

### Co-simulation halves the time step
ngspice cuts the truncation tolerance trtol from 7 to 1 whenever a deck holds an XSPICE device. The wake-up and start-up decks set `xtrtol` back to 7, because the bridges only carry logic levels, and the wake-up case released in the low clock phase took 180,000 Newton iterations instead of 369,000. The benches in which READY plays no part instantiate `jointbias_analog`, the top level without the sequencer. Runs: wake-up case 2 at tt, by hand, with and without `xtrtol`.

### Start-up deck without a stop time
The start-up deck first ran an operating point to read the ramp time into its control section. With both supplies at zero that point still went through failed gmin and source stepping, and at five of six corner and ramp runs the stop time came out invalid. The stop time is now a parameter of the deck's `.tran` line, and the transients start from zero with `uic`. Run: `signoff sim signoff/jointbias.toml startup`, schematic.

### Output compliance read before settling
The output compliance bench measured its 1.5 V point 56 us after release, when at ff, 125 C the loop was still 0.6% from its final value, and read 0.87% against the 0.5% row. The first point is now read 76 us after release and the steps follow at 100 us and 150 us, and the same corner reads 0.33%. Run: `signoff sim signoff/jointbias.toml outz --corner ff_hot`, schematic.

### Loop bench with the preset still closed
The preset timer counts clock edges, and the loop bench has none. At ff, 125 C its operating point came out with the timer unfinished, the preset tying `vota` and `vcz` to the replica, and a loop gain of 2e-4. A nodeset did not hold it. The bench now ties the timer node to VDD through 1 MOhm, which carries no current in the finished state, and the corner reads 14.1 kHz and 68.7 degrees. Run: `signoff sim signoff/jointbias.toml loop --corner ff_hot`, schematic.

### Clock generator rewritten
The first clock generator made phi1 from two ramp-and-latch delays. Its latch was the node on which the 29 us standalone run failed. Its phase part was replaced by two pairs of slow inverters (0.75/10 and 0.3/10 into 30 fF), each slow stage driven by a squared edge so that a pair adds the same delay to both edges. phi1 minus CLK duty is 0.1 to 0.4 ns and the gaps are 30 to 39 ns at tt, ss and ff (scratch deck, 30 fF loads). Its supply current is 1.8 to 2.4 uA at 1 MHz, over the 1.5 uA share of the budget, which is recorded here as a miss of the budget line (the active-current row is met with margin).

## Loop numbers at tt

Runs: `signoff sim signoff/jointbias.toml loop --corner tt` (crossover and phase margin), and an AC run of servo_ota alone at the loop bench's operating point (`vgp` 2.435 V, `vota` 1.746 V, inputs at 0.5 V) for Gm. All from the schematic.

| quantity | value |
|---|---|
| OTA output transconductance Gm | 0.71 uS (pair about 3.5 uS, divided by five) |
| OTA supply current | 2.7 uA |
| Cc | 14 pF, cap_cmim 96.6 um square |
| Rz | 1.43 MOhm drawn (eight rppd 0.5/348 um in series) |
| crossover | 22.2 kHz |
| phase margin | 66.2 degrees |

Over the corners (same bench): crossover 33.1 kHz and 56.6 degrees at ss_cold, 14.1 kHz and 68.7 degrees at ff_hot.

## Run time

A whole sign-off run (`.ci/run` on a clean clone, 8 cores) took 24 minutes. Per-bench times were not recorded yet.

The longest whole-macro transients are those of the start-up deck. Its tt run with the 200 us ramp, two transients of 531 us with the co-simulated sequencer, took 7 min 56 s of CPU while seven other runs shared the machine, which is about 2.2 minutes for 300 us. Run: that deck's run folder from `signoff sim signoff/jointbias.toml startup`, run again by hand with abstol 100 pA.

`make duty` has not been run yet, so R9 of the design review has no result here.
