jointbias against its model: steady state with the outputs at 1.5 V

.include $ROOT/benches/fixture.spice
.include top.spice

.param fclk=1e6 vref=0.5 tper={1/fclk} duty=0.5

* supplies, up from zero in 1 us with PD high
Vdd VDD 0 pwl(0 0 1u {vdd})
Vdd12 VDD12 0 pwl(0 0 1u {vdd12})

* clock and power-down, released at 4 us
Vclk clk_i 0 pulse(0 {vdd12} 0 2n 2n {duty*tper-2n} {tper})
Xclk clk_i CLK VDD12 0 drive12
Vpd pd_i 0 pwl(0 0 1u {vdd12} 4u {vdd12} 4.002u 0)
Xpd pd_i PD VDD12 0 drive12

* reference
Vref vref_i 0 {vref}
Xref vref_i VREF 0 vref_source

* macro
Xdut VDD 0 VDD12 CLK PD VREF ISRC1 ISRC2 ISNK1 ISNK2 READY jointbias
XCready READY 0 cparasitic C=20f

* outputs into their next stages, whose meters come up to 1.5 V with the supply
Xl1 ISRC1 m_src1 0 next_stage
Xl2 ISRC2 m_src2 0 next_stage
Xl3 ISNK1 m_snk1 0 next_stage
Xl4 ISNK2 m_snk2 0 next_stage
Vm_src1 m_src1 0 pwl(0 0 1u 1.5)
Vm_src2 m_src2 0 pwl(0 0 1u 1.5)
Vm_snk1 m_snk1 0 pwl(0 0 1u 1.5)
Vm_snk2 m_snk2 0 pwl(0 0 1u 1.5)

* twenty whole clock periods at the end, and the twenty before them
.meas tran isrc1 avg i(vm_src1) from=100u to=120u
.meas tran isrc2 avg i(vm_src2) from=100u to=120u
.meas tran isnk1_in avg i(vm_snk1) from=100u to=120u
.meas tran isnk2_in avg i(vm_snk2) from=100u to=120u
.meas tran isnk1 param='-isnk1_in'
.meas tran isnk2 param='-isnk2_in'
.meas tran isrc1_before avg i(vm_src1) from=80u to=100u
.meas tran isrc2_before avg i(vm_src2) from=80u to=100u
.meas tran isnk1_before_in avg i(vm_snk1) from=80u to=100u
.meas tran isnk2_before_in avg i(vm_snk2) from=80u to=100u
.meas tran isnk1_before param='-isnk1_before_in'
.meas tran isnk2_before param='-isnk2_before_in'

* the stimulus as the macro's pins saw it
.meas tran vdd_pin avg v(VDD) from=100u to=120u
.meas tran vref_pin avg v(VREF) from=100u to=120u
.meas tran clk_high avg v(CLK) from=100u to=120u
.meas tran vdd12_pin avg v(VDD12) from=100u to=120u

.control
set num_threads=1
set xtrtol=7
save i(vm_src1) i(vm_src2) i(vm_snk1) i(vm_snk2) v(VDD) v(VDD12) v(VREF) v(CLK)
tran 20n 120u uic
quit
.endc
.end
