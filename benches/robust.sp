jointbias short wake-up for the convergence sweep

.include $ROOT/benches/fixture.spice
.include $ROOT/netlist/jointbias.spice

.param fclk=1e6 vref=0.5 tper={1/fclk}
* release time; the sweep steps it across a clock period
.param trel=4u

* supplies, up from zero in 1 us with PD high
Vdd VDD 0 pwl(0 0 1u {vdd})
Vdd12 VDD12 0 pwl(0 0 1u {vdd12})

* clock and power-down
Vclk clk_i 0 pulse(0 {vdd12} 0 2n 2n {tper/2-2n} {tper})
Xclk clk_i CLK VDD12 0 drive12
Vpd pd_i 0 pwl(0 0 1u {vdd12} {trel} {vdd12} {trel+2n} 0)
Xpd pd_i PD VDD12 0 drive12

* reference
Vref vref_i 0 {vref}
Xref vref_i VREF 0 vref_source

* macro
Xdut VDD 0 VDD12 CLK PD VREF ISRC1 ISRC2 ISNK1 ISNK2 READY jointbias
XCready READY 0 cparasitic C=20f

* outputs into their next stages at 1.5 V, which come up with the supply: held at 1.5 V from
* the start, they forward-biased the output junctions into a 0.2 V VDD and stopped the run
Xl1 ISRC1 m_src1 0 next_stage
Xl2 ISRC2 m_src2 0 next_stage
Xl3 ISNK1 m_snk1 0 next_stage
Xl4 ISNK2 m_snk2 0 next_stage
Vm_src1 m_src1 0 pwl(0 0 1u 1.5)
Vm_src2 m_src2 0 pwl(0 0 1u 1.5)
Vm_snk1 m_snk1 0 pwl(0 0 1u 1.5)
Vm_snk2 m_snk2 0 pwl(0 0 1u 1.5)

* The preset ends about 5 us after release, where the stops were seen. The run goes on for
* eight more clock periods.
.meas tran t_preset_end when v(xdut.xanalog.sc_hold)='vdd/2' fall=last
.meas tran preset_us param='(t_preset_end - trel)*1e6'
.meas tran isrc1 avg i(vm_src1) from=17u to=18u

.tran 20n 18u uic

.control
set num_threads=1
set xtrtol=7
save v(xdut.xanalog.sc_hold) i(vm_src1)
run
quit
.endc
.end
