* jointbias top level

.include $ROOT/netlist/wake_sequencer.spice

* analog part: every block but the wake-up sequencer
.subckt jointbias_analog VDD VSS VDD12 CLK PD VREF ISRC1 ISRC2 ISNK1 ISNK2 bias_ok12 por12_n fast

* clocks, power-down and the gear
xclk CLK PD VDD12 VDD VSS sc_hold phi1 phi2 pd_hv pd_hv_n clk_hv fast fast_hv clkgen

* core, hold node vsc, OTA output vota
xcore phi1 phi2 sc_hold fast_hv VREF vsc vota vcz vgp VDD VSS sc_core

* gate buffer, filter and outputs; the reference current feeds vsc
xbank VDD VSS vota vgp vgn vsc ISRC1 ISRC2 ISNK1 ISNK2 mirror_bank

* clamps, preset, kick, bias_ok and power-on reset
xstart VDD VSS VDD12 pd_hv pd_hv_n clk_hv vgp vota vcz vgn sc_hold bias_ok bias_ok12 por12_n startup

* routing between the blocks, estimates
XCW1 phi1 VSS cparasitic C=15f
XCW2 phi2 VSS cparasitic C=15f
XCW3 vsc VSS cparasitic C=10f
XCW4 vota VSS cparasitic C=10f
XCW5 vgp VDD cparasitic C=10f
XCW6 sc_hold VSS cparasitic C=10f
XCW7 bias_ok12 VSS cparasitic C=10f
XCW8 por12_n VSS cparasitic C=10f
XCW9 pd_hv VSS cparasitic C=10f
XCW10 pd_hv_n VSS cparasitic C=10f
XCW11 clk_hv VSS cparasitic C=10f
XCW12 vcz VDD cparasitic C=10f
XCW13 vgn VSS cparasitic C=10f
XCW14 fast VSS cparasitic C=10f
XCW15 fast_hv VSS cparasitic C=10f

.ends jointbias_analog

.subckt jointbias VDD VSS VDD12 CLK PD VREF ISRC1 ISRC2 ISNK1 ISNK2 READY

xanalog VDD VSS VDD12 CLK PD VREF ISRC1 ISRC2 ISNK1 ISNK2 bias_ok12 por12_n fast jointbias_analog

* wake-up sequencer, its routed gate-level netlist through d_cosim
xseq CLK PD bias_ok12 por12_n READY fast VDD12 VSS wake_sequencer_cosim

.ends jointbias
