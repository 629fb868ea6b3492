# jointbias architecture

jointbias turns a clock frequency, a capacitor and a voltage into a current, I = f·C·Vref. With the 1 MHz clock, a switched capacitor C of 2 pF and a 0.5 V reference, the reference branch carries 1 uA, and a cascoded mirror bank copies it to two sourcing and two sinking outputs. Accuracy follows the MIM capacitor, not the sheet resistance of a poly resistor. Every analog device is an sg13_hv transistor, a cap_cmim or a kit resistor, on a 3.0 V to 3.6 V supply from -40 C to 125 C. The 1.2 V domain holds the clock gating, the level shifters' inputs and the wake-up sequencer.

```
 VDD12  CLK   PD                                   VDD
   |     |     |                                    |
 +-v-----v-----v--+  phi1, phi2    +-----------------+--------------------+
 |     clkgen     |--------------->| sc_core (drawn core)                 |
 | gate, shift,   |  pd_hv         |  sc_switch_array  C = 8 u, Ch = 160 u |
 | non-overlap    |---+   sc_hold  |  servo_ota  gm/6, Cz 3 u, Cc 60 u     |
 +------^---------+   |  +-------->+---vsc-------------vota------vcz------+
        |             |  |             ^                 |         ^
        |             |  |         iref|                 v         | preset
 +------+---------+   |  |         +---+-----------------+------+  |
 | wake_sequencer |   |  |         | mirror_bank  gate buffer,  |--+--> ISRC1, ISRC2
 | reset, count   |   |  |         | Rf, reference, copies      |-----> ISNK1, ISNK2
 +------+---------+   |  |         +---^------------------------+
        v             +--+-------> startup: clamps, preset of vota and vcz,
      READY <------------------- kick, sc_hold, bias_ok, VDD12 power-on reset
```

## Operation

The switched capacitor C is connected to the hold node `vsc` while phi1 is high and emptied to VSS while phi2 is high. Each period it takes C·V from the node, so the branch current that holds the node steady is f·C·V. The servo OTA compares `vsc` with VREF and, through a gate buffer and a filter, drives the common gate `vgp` of the reference device and the PMOS copies. The OTA integrates on Cc, so in steady state the mean of `vsc` equals VREF.

The sawtooth on `vsc` is about I/(f·Ch) = 25 mV. Sampling it at the end of a connect phase that lasts a fraction D of the period gives an error of (C/2Ch)(1 - 2D) to first order, so phi1 is CLK delayed equally on both edges and both non-overlap gaps are taken out of phi2. D then equals the clock duty, and the error at 48% duty is 0.13%. Both capacitors are units of one cap_cmim array (C = 8 units, Ch = 160 units), so C/Ch is a ratio of counts.

## Blocks

| block | file | contents | budget |
|---|---|---|---|
| clkgen | cells/clkgen.sch | PD gates CLK in the 1.2 V domain, level shifters for CLK, PD and the gear signal `fast`, phi1 delayed from CLK by two pairs of current-starved slow inverters into 30 fF (the 10 um devices at the rails with their gates tied on, short switches at the output), phi2 = NOR of the clock and `late` (phi1 delayed again by a second pair of the same stages), so each phase starts a full gap after the other ends, phi1 and phi2 drivers, `pd_hv` forced high while VDD12 is absent and while VDD is below VDD12 plus two PMOS gate-source voltages (2.2 to 2.5 V over the corners), phi1 held open while `sc_hold` is high, `fast_hv` forced high while VDD12 is absent | 1.5 uA at 1 MHz, 0 in power-down |
| sc_switch_array | cells/sc_switch_array.sch | C and Ch of 248 fF units, the phi1 and phi2 switches, the switch that holds `vsc` at VREF while `sc_hold` is high | switched net 8 fF or less |
| servo_ota | cells/servo_ota.sch | folded cascode: PMOS pair (0.15 V overdrive) folded into NMOS cascodes, cascoded PMOS mirror loads whose output copies are a sixth of the folded branches, two gears (folding sinks at 0.54 of the tail, or 0.84 to 0.92 while `fast_hv` is high), a bias start-up that charges every bias node from `vgp` while `sc_hold` is high, a switched-capacitor Rz (Cz toggled between `vota` and `vcz`), Cc from `vcz` to VDD and C2 from `vota` to VDD, all of the array's cap_cmim unit, tail and sinks biased from `vgp` | 3 uA (7 uA more in the fast gear), offset 1.5 mV or less at three sigma in the normal gear |
| sc_core | cells/sc_core.sch | sc_switch_array and servo_ota, the drawn core | |
| mirror_bank | cells/mirror_bank.sch | PMOS source follower from `vota` (the gate buffer), Rf, reference device and cascode, two sourcing copies, a PMOS copy into a low-voltage cascode NMOS mirror with two sinking copies, cascode bias | 8 uA including the 2 uA sourced |
| startup | cells/startup.sch | power-down clamps, preset replica fed from a Vgs/R source and driving `vota` and `vcz`, charge-sharing timer with a clocked flop that ends the preset, `sc_hold`, kick, `bias_ok` comparator and its shift into VDD12, VDD12 power-on reset from the clock generator's VDD12 detector | 0.5 uA once settled, 0 in power-down |
| jointbias | netlist/jointbias.spice | top level, hand-written SPICE | |
| wake_sequencer | rtl/wake_sequencer.sv | asynchronous reset, two-flop synchroniser, 7-bit counter, READY, and the gear output `fast` (high in reset, low from the 26th rising edge after the last release) | |

## Loop and compensation

The loop runs from `vsc` through the OTA, the Rz-Cc network, the gate buffer and Rf to the reference device, whose current charges Ch in parallel with R = 1/(f·C) = 500 kOhm. That node has a pole at 1/(2π·R·Ch) = 8 kHz, and the zero of Rz and Cc is placed on it (Rz·Cc = Ch/(f·C) = 20 us), so the loop is a single integrator with crossover fc = A·Gm·gm_ref·R/(2π·Cc), where A is the gain of the gate buffer.

Rz is a switched capacitor. Cz is connected to `vota` while phi1 is high and to `vcz` while phi2 is high, so Rz = 1/(f·Cz) and Rz·Cc = Cc/(f·Cz). With Cz of 3 units and Cc of 60 units of the same cap_cmim unit as C (8) and Ch (160), the zero sits on the node pole at every corner and temperature, because both are the same ratio of unit counts divided by f. A poly Rz would spread by 20% or more against the pole and leave a slow doublet in the settling.

The gate buffer is there because the mirror gates are large. About 8 pF of gate area sits on `vgp`, and without a buffer it would load `vota` through Rf. Rz would then see Cc in series with the gates, which puts a second pole near the crossover. The buffer is a PMOS source follower in weak inversion, biased by a 1 uA copy of the reference. Its bias follows `vgp`, so its gain A is about 0.7 rather than 1, and Cc is sized for that.

| quantity | value |
|---|---|
| OTA pair | 60/40 in four segments each side, 0.5 uA each, 0.15 V overdrive |
| output division N | 6 (each output copy is six mirror units in series) |
| Cc | 60 units, 14.8 pF |
| Cz | 3 units, 0.74 pF, Rz = 1/(f·Cz) = 1.35 MOhm at 1 MHz |
| C2 | 4 units, 1 pF, the clock-ripple pole with Cz near 120 kHz; it also returns `vota` to VDD about 35 times more strongly than its wiring to VSS, so supply ripple reaches the mirror gates weakly |
| Rf | 55 kOhm rppd over an n-well on VDD, pole near 240 kHz with the gates |
| target crossover and phase margin | 15 to 30 kHz, 60 degrees after the sampling delay |

The loop break is an AC bench. ngspice has no periodic analysis, so in that bench the clock is stopped with phi1 open and kit rhigh resistors stand in for both switched capacitors, one for 1/(f·C) at `vsc` and one for 1/(f·Cz) between `vota` and `vcz`. The deck measures rhigh at its own corner and temperature and sets both lengths, and the post fails unless the DC reference current is within 2% of f·C·Vref. A resistor has no sampling delay, so the post takes 360·fc·T/2 degrees (T the clock period) off the phase margin. The stand-in also puts the pole of C2 at 1/(2π·Rz·C2), 119 kHz, where the real Cz, which shares its charge with C2 once a period and leaves 4/7 of the difference, puts it at f·ln(1 + Cz/C2)/2π, 89 kHz. The post replaces the one pole by the other before it reads the crossover, and a transient injection at tt agreed with that within 0.7 degrees (design notes, "Phase margin at ff, 3.0 V, -40 C"). The bench breaks the loop in both gears. The same operating point, taken over mismatch samples, gives the OTA's input offset as V(`vsc`) less VREF (the `ota` bench).

## Power-down, start-up and wake-up

The OTA and the buffer take their bias from `vgp`, so zero current is a stable state. In power-down `pd_hv` stops the switch clocks with phi1 open and phi2 closed, pulls `vgp` and `vota` to VDD and `vgn` to VSS, and holds `vsc` at VREF. `pd_hv` stays high while VDD12 is absent, and while VDD is below a detector threshold of VDD12 plus two PMOS gate-source voltages, which is about what the replica, the gate buffer and the OTA output need below VDD. The detector has a header that is off in power-down.

At release a preset runs. A replica chain (a twenty-times copy of the reference device and of the gate buffer) produces the voltage that `vota` has in regulation. Its current comes from a Vgs/R source (a wide NMOS whose Vgs sits across a 38 kOhm rppd), which follows f·C·Vref within -9% to -3% over the corners, where a resistor across VDD gave -28% to +42%. The source runs only during the preset: outside it, in operation and in power-down, its mirror gate is tied to VDD and its follower's gate to VSS, so it carries no current. Transmission gates tie both `vota` and the Rz-Cc node `vcz` to the replica, so Cc needs no slew after release, and the replica's sink pulls Cc down from VDD at about 1.2 V/us. During the preset `sc_hold` keeps `vsc` at VREF and phi1 open, so the loop starts from the right node voltage and the right current at the same moment.

The preset ends on a clocked edge. A timer pumps a small capacitor into 0.43 pF on each clock, and a plain inverter reads it. Its output passes three inverters of gain to a master-slave flop clocked on the falling edge of `clk_hv`, half a period after each charge step, and the flop's output drives the preset gates through a strong inverter. The preset therefore ends 4 to 5 us after release, never without a clock, and no regenerative loop is ever driven by a slowly rising node. The flop's clock stops once the preset has ended.

A kick sinks a small current (15 to 90 nA over the corners, limited by a 0.5/100 device with its gate at VDD12) from `vcz` whenever a copy of the reference current is below about half its nominal value, the preset is over and the macro is not powered down. It is too slow to disturb a wake-up, but zero current is then no operating point even without a clock. The same comparator gives `bias_ok`, which is shifted into VDD12 by an inverter that reads low while VDD is absent.

The sequencer is held in reset while PD is high, while `bias_ok` is low and during the VDD12 power-on reset. The reset comes from the clock generator's VDD12 detector, which has hysteresis, so it also holds on a slow VDD12 ramp, and from `pd_hv`, shifted into VDD12. READY rises on the 101st clock edge after the last release, so it never comes earlier than 100 full periods. The gear output `fast` is a flop that the reset sets and the 26th rising edge after the last release clears, the edge that takes the count to 24.

### Live bias and two gears

The first drawn design woke up slowly away from each corner's own temperature. The OTA's bias nodes started from VSS and were charged by fractions of a microampere into picofarads, so the OTA stayed dead for 25 to 35 us after the preset. Once alive, its folding sinks at 0.54 of the tail let it put out only about 15 nA, so it slewed Cc at about 1 mV/us, while the preset's Vgs/R bias, which drifts by about -0.17%/K against f·C·Vref, left the current up to 27% off.

While `sc_hold` is high, the OTA now charges each of its bias nodes (`vt`, `vbn`, `vcn`, `vcp`) from `vgp` at thirty times its own current and at its own density. A node therefore ends the preset where its own diode puts it for the `vgp` of that moment, so it follows the tail and is never driven to a fixed voltage. A bias node held at a fixed voltage while the tail is still off draws the folded branches through the load diodes and keeps `vota` at VDD, the zero-current state (design review, R31). `vbn` also gets a matched charge of ten times its own for the whole fast gear, because `vgp` still moves after the preset.

The OTA has two gears. In the fast gear an extra string of sink segments on each side, switched at its source by `fast_hv`, brings the folding sinks to 0.84 to 0.92 of the tail. The pair and so Gm stay the same, so crossover and phase margin are nearly those of the normal gear, while the output current and the linear input range grow several times. The load mirrors are divided by parallel units and short strings (each stack ratio is two), so that their ratio does not depend on the inversion level, and the systematic offsets of the two gears agree within 0.25 mV. A step between the gears reaches the output through Rz, about 2.7 times the step over VREF, which is 1.3% per millivolt. The fast gear's larger random offset never sets the final value.

The sequencer drives `fast`, high in reset and cleared by the 26th rising clock edge after the last release, and clkgen shifts it to `fast_hv`, which reads high while VDD12 is absent. The gear change follows a clock edge and is a driven edge.

| wake-up term (every corner and temperature) | budget |
|---|---|
| preset, ended by the flop, with every OTA bias node charged | 5 us |
| dead time of the OTA after the preset | 0 us |
| fast gear: up to 120 mV on `vota`, then linear settling | 20 us |
| gear change on the 26th edge, about 27 us after release | |
| normal gear: the rest of the jump and of the error, at 1/(2π·fc) with fc of 12.8 kHz or more | 30 us |
| settled within 1% | 80 us or less after release (row `settle_time`) |
| margin to READY at about 102 us | 20 us or more |
| overshoot after release | 5% (project goal) |

The wake-up bench also prints the largest period-averaged excess of an output over its final value (`overshoot_pct`), which a project goal holds at 5% or less. The steady deck prints the settling time (`settle_us`) at every corner and temperature.

## Budgets

| accuracy term | budget |
|---|---|
| sampled against mean, duty 48 to 52% | 0.15% |
| switched net parasitic, 8 fF or less | 0.4% |
| charge injection and clock feedthrough | 0.2% |
| incomplete charge transfer | 0.05% |
| OTA systematic offset | 0.1% |
| leakage at 125 C | 0.1% |
| mirror copy error at 1.5 V | 0.15% |
| sum | 1.2% |

Mismatch adds the OTA offset (1.5 mV or less at three sigma, 0.3%) and the mirrors. The sinking path crosses a PMOS mirror of 600 um² devices and an NMOS mirror of 1000 um² devices, 1.0% at three sigma.

| other budget | target | limit |
|---|---|---|
| active VDD current, tt | 12 uA | 25 uA |
| power-down VDD current, ff 3.6 V 125 C | 100 nA | 200 nA |
| settling to 1% after PD release | 60 us | 100 us |
| output ripple, clock and supply | 1.4% | 2% |
| output compliance at 0.6 V from either rail | 0.3% | 0.5% |
| line regulation | 0.2 %/V | 0.5 %/V |
| phase margin | 60 degrees | 45 degrees |

## Verification

Each locked row names a bench and a figure. The decks are `ota` (the OTA's offset over mismatch), `wakeup` (whole macro and sequencer from PD release, released in each clock phase, and with CLK starting 50 us and 1 ms late), `steady`, `line`, `outz`, `ripple`, `pd` (power-down entered from power-up and after 40 us of operation, the worse of the two), `loop` and `startup` (ramps of 1 us and 200 us from zero with PD low, both supply orders). Each deck measures C at its own corner from a kit cap_cmim of the switched array's geometry with mismatch off. The sequencer runs inside every whole-macro bench through ngspice's d_cosim with Verilator, because an Icarus co-simulation cannot run again after a reset and some decks run several transients each. It runs there as the gate-level netlist that the kit's stock OpenROAD flow routed on sg13g2_stdcell, flattened by Yosys into the functions of its cells, and the `flow` bench holds that routing to zero violations and no negative slack at the slow and fast corners with a 5% derate. Every whole-macro bench instantiates `jointbias` with that sequencer, because the gear it drives acts during the run. The DC benches instantiate the blocks and hold `fast` low, the normal gear.

The real-number model (`model/jointbias_model.sv`) describes the macro by its equations. The switched capacitor takes C·V from the hold node every period, with C including the wiring of its switched node, the OTA integrates VREF less `vsc` on Cc through the Rz-Cc zero, and each output is the reference current times its own mirror ratio. It also covers power-down, the two supply detectors, the preset that ends on the fifth falling clock edge after release, `bias_ok`, and READY from the sequencer RTL itself. The `model` bench takes its parameters from short block simulations at each corner (the loop-break operating point, its AC responses and the capacitors of the extracted core), runs the model with them in Icarus, runs the whole macro on transistors with the same stimulus, and prints the agreement of the two on the output current. Records too long for CI use the model (`make model-sweeps`).

## Layout

The core is sc_core, drawn by one Magic Tcl script with the kit's device generators. It holds two cap_cmim unit arrays of the same 12.8 um unit. The first is 16 by 16 units on a Metal5 sheet on VSS: C as a compact 4 by 2 block at the centre, a ring of VSS dummies between C and Ch so that no edge of the switched net faces `vsc`, Ch of 160 units, and an outer ring of dummies. The phi1 and phi2 switches sit under C, top plates are strapped over their own units, and the clocks run on Metal2 under the sheet. The second array is 10 by 11 units on a Metal5 sheet on VDD and holds Cc, Cz and C2 inside a ring of dummies. The Metal4 trunks of phi1 and phi2 run at the west edge with the VSS trunk between them and the `vgp` trunk, so no clock line runs beside a mirror gate line. The OTA lies in rows between the two, its pair and folding sinks common-centroid with dummies, and each row has a channel above it with one Metal3 track per net. The extracted core (capacitance only) replaces the sc_core schematic in every bench, and its own configuration holds its DRC, LVS and the reference current delivered into it.
