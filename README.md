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

All figures are from the schematic (no extracted layout yet): the whole sign-off run (`.ci/run`) on a clean clone of the commit before the last change to the wake-up deck, and for the function, settling and READY rows `signoff sim signoff/jointbias.toml wakeup` after that change. The last sign-off run ended SIGNOFF FAIL, because start-up and two mismatch runs stopped in ngspice; `signoff/pending` lists them.

| row | limit | worst over corners | where |
|---|---|---|---|
| function_typical, output against f·C·Vref, whole macro | within 3% | 0.16% | tt |
| function, every corner | within 3% | 0.16% | tt |
| accuracy, steady state, -40 C to 125 C | within 3% | 0.19% | tt, -40 C |
| accuracy_mismatch, mean plus and minus three sigma | within 3% | 2.49% (28 of 30 samples ran) | tt |
| line regulation | 0.5 %/V | 0.12 %/V | ff_hot |
| output compliance | 0.5% | 0.32% | ff_hot |
| supply ripple, 50 mV at 200 kHz | 2% | 0.31% | ff_hot |
| wake-up settling, 100 us after release | within 1% | -0.83% | ff_hot |
| READY margin | 0 us or more | 41.7 us | ff_hot |
| power-down current | 200 nA | 7.9 nA | ff_hot |
| active current | 25 uA | 10.6 uA | tt |
| phase margin | 45 degrees | 56.6 degrees | ss_cold |
| start-up from zero | within 3% | no value: the tt runs stopped; 0.15% worst of the other four | ss_cold |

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

The project needs the sign-off tool `signoff`, which must be on PATH, together with ngspice, xschem, Verilator and the IHP SG13G2 kit under `$PDK_ROOT`. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. At present the run ends SIGNOFF OPEN, and `signoff/pending` lists every figure not yet met and every part not yet built.

On a fresh machine, these two commands do all the set-up themselves (netlists from the xschem sources, the sequencer's co-simulation library, a Python environment with numpy, scipy and pytest):

    make typical    # the whole macro with its sequencer at typical, from power-down release; prints its figures
    make check      # the measurement tests, then the whole sign-off run (what CI runs through .ci/run)

`make duty` runs the steady-state bench at 48% and 52% clock duty, outside CI.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | xschem schematics of the leaf blocks and sc_core |
| netlist/ | the top level `jointbias` and the sequencer's co-simulation wrapper, hand-written SPICE |
| rtl/ | the wake-up sequencer in SystemVerilog |
| benches/ | ngspice decks, one for each bench of the sign-off |
| measure/ | post-processing of the decks' waveforms (Python, numpy and scipy) |
| tests/ | pytest tests of the measurements |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | architecture, design review and design notes |
