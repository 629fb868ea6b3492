jointbias core driven by its clock generator and loaded by the mirror bank and start-up

.include $ROOT/benches/fixture.spice
.include $ROOT/build/netlist/clkgen.spice
.include $ROOT/build/netlist/mirror_bank.spice
.include $ROOT/build/netlist/startup.spice

.param fclk=1e6 vref=0.5 tper={1/fclk}
* for the control section, under names that no node takes
.csparam f_clock={fclk}
.csparam v_reference={vref}
.csparam v_supply={vdd}

* supplies, up from zero in 1 us with PD high, so no operating point is needed
Vdd VDD 0 pwl(0 0 1u {vdd})
Vdd12 VDD12 0 pwl(0 0 1u {vdd12})

* clock and power-down through 1.2 V drivers, released at 4 us
Vclk clk_i 0 pulse(0 {vdd12} 0 2n 2n {tper/2-2n} {tper})
Xclk clk_i CLK VDD12 0 drive12
Vpd pd_i 0 pwl(0 0 1u {vdd12} 4u {vdd12} 4.002u 0)
Xpd pd_i PD VDD12 0 drive12
Xfast 0 fast VDD12 0 drive12

* reference
Vref vref_i 0 {vref}
Xref vref_i VREF 0 vref_source

* the core among the blocks that surround it in the macro
xclk CLK PD VDD12 VDD 0 sc_hold phi1 phi2 pd_hv pd_hv_n clk_hv fast fast_hv clkgen
xcore phi1 phi2 sc_hold fast_hv VREF vsc vota vcz vgp VDD 0 sc_core
xbank VDD 0 vota vgp vgn iref ISRC1 ISRC2 ISNK1 ISNK2 mirror_bank
xstart VDD 0 VDD12 pd_hv pd_hv_n clk_hv vgp vota vcz vgn sc_hold bias_ok bias_ok12 por12_n startup

* reference current from the mirror bank into the core
Vmref iref vsc 0

* routing between the blocks, the top level's estimates
XCW1 phi1 0 cparasitic C=15f
XCW2 phi2 0 cparasitic C=15f
XCW3 vsc 0 cparasitic C=10f
XCW4 vota 0 cparasitic C=10f
XCW5 vgp VDD cparasitic C=10f
XCW6 sc_hold 0 cparasitic C=10f
XCW7 bias_ok12 0 cparasitic C=10f
XCW8 por12_n 0 cparasitic C=10f

* outputs into their next stages at 1.5 V, which come up with the supply
Xl1 ISRC1 m_src1 0 next_stage
Xl2 ISRC2 m_src2 0 next_stage
Xl3 ISNK1 m_snk1 0 next_stage
Xl4 ISNK2 m_snk2 0 next_stage
Vm_src1 m_src1 0 pwl(0 0 1u 1.5)
Vm_src2 m_src2 0 pwl(0 0 1u 1.5)
Vm_snk1 m_snk1 0 pwl(0 0 1u 1.5)
Vm_snk2 m_snk2 0 pwl(0 0 1u 1.5)

* C reference, ramped by 1 V in 1 us
Vcref cref 0 pwl(0 0 0.1u 0 1.1u 1)
Xcref cref 0 c_reference

.control
set num_threads=1
save i(vmref) i(vcref) v(phi1) v(phi2) v(VREF)
tran 20n 140u uic

* C at this corner from its 1 V/us ramp, and the current it asks for
meas tran icref avg i(vcref) from=0.3u to=0.9u
let cref = -icref/1e6
let iideal = f_clock*cref*v_reference

* the reference current over twenty periods, and over the twenty before them
meas tran iref_before avg i(vmref) from=100u to=120u
meas tran iref avg i(vmref) from=120u to=140u
let drift_pct = 100*(iref/iref_before - 1)
let iref_error = 100*(iref/iideal - 1)
echo "iref_drift_pct = $&drift_pct"

* stimulus in the reading window: both phases at full swing and at fclk, VREF at its value
let half = v_supply/2
meas tran phi1_high max v(phi1) from=120u to=140u
meas tran phi1_low min v(phi1) from=120u to=140u
meas tran phi2_high max v(phi2) from=120u to=140u
meas tran phi2_low min v(phi2) from=120u to=140u
meas tran phi1_first when v(phi1)=$&half rise=1 td=120u
meas tran phi1_last when v(phi1)=$&half rise=11 td=120u
meas tran vref_read avg v(VREF) from=120u to=140u
let period_error = (phi1_last - phi1_first)*f_clock/10 - 1
let swing = vector(4)
let swing[0] = phi1_high/v_supply
let swing[1] = 1 - phi1_low/v_supply
let swing[2] = phi2_high/v_supply
let swing[3] = 1 - phi2_low/v_supply
let stimulus = vecmin(swing) gt 0.95 and abs(period_error) lt 1e-3 and abs(vref_read - v_reference) lt 1e-3

* the figure stands only where the stimulus was there and the current had settled to 0.05%.
* ngspice reads < and > in a control line as redirection, so the comparisons are lt and gt.
if stimulus and abs(drift_pct) lt 0.05
  echo "iref_error_pct = $&iref_error"
else
  echo "no iref_error_pct: the stimulus was off or the reference current had not settled"
end
quit
.endc
.end
