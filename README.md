# jointbias

jointbias is a switched-capacitor current reference hard macro for IHP SG13G2. A 1 MHz clock switches a 2 pF cap_cmim array as a resistor of 1/(f·C), a servo OTA holds a 0.5 V reference across it, and a cascoded mirror bank copies the resulting current to four 1 uA outputs, two sourcing and two sinking. The current is set by f·C·Vref, so it follows the MIM capacitor rather than a poly sheet resistance, and needs no trim. The macro runs on sg13_hv devices from 3.0 V to 3.6 V over -40 C to 125 C, with a 1.2 V logic domain for CLK, PD and READY. It has a power-down pin and a wake-up sequencer that raises READY once the outputs have settled.

```
 VDD12  CLK   PD                                   VDD
   |     |     |                                    |
 +-v-----v-----v--+  phi1, phi2    +-----------------+--------------------+
 |     clkgen     |--------------->| sc_core (drawn core)                 |
 | gate, shift,   |  pd_hv         |  sc_switch_array  C = 8 u, Ch = 160 u |
 | non-overlap    |---+   sc_hold  |  servo_ota  folded cascode, SC Rz     |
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

## Results

The figures below are from `.ci/run` on a clean clone of commit 15e7bd4. Its `signoff run signoff/jointbias.toml` simulated every bench with sc_core as its capacitance-only extraction of the drawn layout, and the clock generator, mirror bank and start-up block as schematics. The sequencer ran as its routed gate-level netlist in the whole-macro benches, and as RTL in Icarus in its own bench. The run ended SIGNOFF OPEN on both configurations, so the macro is not signed off: three of its ngspice runs stop with "timestep too small" (the start-up deck with the 1 us ramp at tt and ss_cold, and the steady deck at ff devices, 3.0 V, -40 C), which leaves the start-up row, the ff crossing's accuracy and settling rows and the start-up READY goal without a value, and the wake-up overshoot goal is missed. Each stop examined so far is a NaN that ngspice carries into every shorter step (design notes, "A NaN that every shorter step inherits"). `signoff/pending` lists each open item with its reason, and [the datasheet](doc/datasheet.md) has every row with its worst value and corner, the accuracy budget and the main curves.

| row | limit | worst over corners | where |
|---|---|---|---|
| function_typical, output against f·C·Vref, whole macro with its sequencer | within 3% | 0.73% | tt |
| function, every corner | within 3% | 0.79% | ff_hot |
| accuracy, steady state, -40 C to 125 C | within 3% | 0.82% (0.64% to 0.82% at the nine points) | ff_hot, -40 C |
| settling after release, within 1% of final (project row) | 80 us | 36.3 us (18.9 us to 36.3 us at the nine points) | tt, -40 C |
| accuracy_mismatch, mean plus and minus three sigma | within 3% | +1.82% and -0.001% | tt |
| line regulation | 0.5 %/V | 0.016 %/V | ff_hot |
| output compliance | 0.5% | 0.16% | ff_hot |
| supply ripple, 50 mV at 200 kHz | 2% | 1.09% | ss_cold |
| wake-up settling, 100 us after release | within 1% | -0.13% | tt |
| READY margin after wake-up | 0 us or more | 68.5 us | ss_cold |
| power-down current, the worse of power-down entered from power-up and after 40 us of operation | 200 nA | 21.0 nA after operation, 16.9 nA from power-up | ff_hot |
| active current | 25 uA | 9.86 uA | tt |
| phase margin, normal gear, after the sampling delay and the sampled Cz | 45 degrees | 54.7 degrees | ss_cold |
| phase margin, fast gear (project row) | 45 degrees | 59.4 degrees | ss_cold |
| crossing: ss devices and passives, 3.6 V, 125 C (project rows) | 3%, 80 us, 45 degrees | 0.66%, settled by 34.8 us, 70.5 and 73.9 degrees | |
| crossing: ff devices and passives, 3.0 V, -40 C (project rows) | 3%, 80 us, 45 degrees | **no value** for accuracy and settling (the steady deck stops at 72.53 us); 46.1 and 52.8 degrees | |
| start-up from zero, 1 us and 200 us ramps | within 3% | **no value** at tt and ss_cold with the 1 us ramp (stops); 0.65% to 0.79% in the four runs that ended | |
| model agreement, real-number model against the transistors | within 1% | -0.008% | ss_cold |
| sequencer bench around the model, failed checks | 0 | 0 | Icarus |
| sequencer reset test, unknown outputs | 0 | 0 | Icarus |
| sequencer through the stock OpenROAD flow: routing violations | 0 | 0 | |
| setup and hold slack, 5% derate | 0 ns or more | 8.88 and 0.39 ns slow, 9.56 and 0.13 ns fast | flow's slow and fast Liberty |
| servo OTA offset, normal gear, three sigma of 30 samples (project row) | 1.5 mV | +1.36 mV and -1.09 mV | tt |
| model's output against f·C·Vref (project row) | within 3% | 0.79% | ff_hot |
| READY margin after start-up from zero (project goal) | 0 us or more | **no figure** (stops at tt and ss_cold); 28.0 us to 80.1 us in the four runs that ended | |
| wake-up overshoot (project goal) | 5% | **missed**: 11.2% at ss_cold, 8.7% at tt, 2.3% at ff_hot. The steady deck reads up to 37% at ff_hot, -40 C | ss_cold |

The drawn core has its own configuration, `signoff/core.toml`: DRC, LVS and extraction of sc_core pass, its row core_function is met (0.80% worst, at ff_hot), its planted fault is caught, and the capacitance of the switched node to ground (13.8 fF extracted, 5.1 fF beyond the eight capacitor units) is open against the 8 fF goal for a reason of the extraction tool (`signoff/pending`). The design notes give the loop numbers in both gears, the model's parameters, the run time of each bench and every failure met on the way.

## Ports

| port | direction | domain | function |
|---|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V | analog supply and ground |
| VDD12 | supply | 1.08 to 1.32 V | logic supply for CLK, PD and READY |
| CLK | input | VDD12 | 1 MHz reference clock; its frequency sets the output current |
| PD | input | VDD12 | power-down, active high |
| VREF | input | analog | 0.5 V reference; the output current is proportional to it |
| ISRC1, ISRC2 | output | VDD | 1 uA sourced, cascoded |
| ISNK1, ISNK2 | output | VDD | 1 uA sunk, cascoded |
| READY | output | VDD12 | high from the 101st clock edge after the last release: PD low, `bias_ok` high (the reference current has started) and VDD12 past its power-on reset |

## Getting started

The project needs the sign-off tool `signoff`, which must be on PATH, together with ngspice, xschem, Verilator, Icarus Verilog, Yosys, OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`) and the IHP SG13G2 kit under `$PDK_ROOT`. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. At present the run does not end SIGNOFF PASS: `signoff/pending` lists every figure not yet met, and the run ends SIGNOFF OPEN when nothing fails beyond that list.

On a fresh machine, these two commands do all the set-up themselves (netlists from the xschem sources, the sequencer routed by the stock OpenROAD flow and the co-simulation library of its netlist, a Python environment with numpy, scipy and pytest):

    make typical    # the whole macro with its sequencer at typical, from power-down release; prints its figures
    make check      # the measurement tests, then the whole sign-off run (what CI runs through .ci/run)

`make typical` runs the wake-up deck at tt, four cases and 1.7 ms of record in one ngspice process (39 minutes in a `signoff sim` of the deck with its two other corners beside it), and prints the row function_typical, 0.73% in the run above.

`make duty` runs the steady-state bench at 48% and 52% clock duty, outside CI. `make model-sweeps` runs the real-number model over clock frequency and VREF and through a long wake-up sequence, and plots the results into doc/. `make robust` runs 120 short wake-ups over release time, supply and corner and counts those that stop in ngspice (116 of 120 ran through on the two-gear design, design notes, "Robustness sweep"), and `make crossings` runs the shortest bench of each block at the crossings of the specification's ranges (results and misses in the design notes, section "Crossings"); both are outside CI. After a whole `signoff run`, `make plots RUN="..."` draws the datasheet's curves from its run folders and `make datasheet RUN="..."` renders the datasheet's table of rows from its `spec/table.md`, with RUN naming that run.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | xschem schematics of the leaf blocks and sc_core |
| netlist/ | the top level `jointbias` and the sequencer's co-simulation wrapper, hand-written SPICE |
| rtl/ | the wake-up sequencer in SystemVerilog |
| model/ | the real-number model of the macro, and the script and testbench of its sweeps |
| flow/ | the sequencer's settings for the stock OpenROAD flow and the script that runs it |
| benches/ | ngspice decks, one for each bench of the sign-off |
| measure/ | post-processing of the decks' waveforms (Python, numpy and scipy) |
| tests/ | pytest tests of the measurements |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| layout/ | the Magic Tcl script of the drawn core and the script of its picture |
| doc/ | datasheet, architecture, design review, design notes, the curves and the picture of the drawn core |
