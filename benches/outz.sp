jointbias output compliance, outputs at 1.5 V, 0.6 V and VDD - 0.6 V

.include $ROOT/benches/fixture.spice
.include $ROOT/netlist/jointbias.spice

.param fclk=1e6 vref=0.5 tper={1/fclk}

* supplies, up from zero in 1 us with PD high, so no operating point is needed
Vdd VDD 0 pwl(0 0 1u {vdd})
Vdd12 VDD12 0 pwl(0 0 1u {vdd12})

* clock and power-down
Vclk clk_i 0 pulse(0 {vdd12} 0 2n 2n {tper/2-2n} {tper})
Xclk clk_i CLK VDD12 0 drive12
Vpd pd_i 0 pwl(0 0 1u {vdd12} 4u {vdd12} 4.002u 0)
Xpd pd_i PD VDD12 0 drive12

* reference
Vref vref_i 0 {vref}
Xref vref_i VREF 0 vref_source

* macro
Xdut VDD 0 VDD12 CLK PD VREF ISRC1 ISRC2 ISNK1 ISNK2 READY jointbias
XCready READY 0 cparasitic C=20f

* every output at 1.5 V once the supply is up, then 0.6 V from 140 us, then VDD - 0.6 V from 240 us
Xl1 ISRC1 m_src1 0 next_stage
Xl2 ISRC2 m_src2 0 next_stage
Xl3 ISNK1 m_snk1 0 next_stage
Xl4 ISNK2 m_snk2 0 next_stage
Vm_src1 m_src1 0 pwl(0 0 1u 1.5 140u 1.5 141u 0.6 240u 0.6 241u {vdd-0.6})
Vm_src2 m_src2 0 pwl(0 0 1u 1.5 140u 1.5 141u 0.6 240u 0.6 241u {vdd-0.6})
Vm_snk1 m_snk1 0 pwl(0 0 1u 1.5 140u 1.5 141u 0.6 240u 0.6 241u {vdd-0.6})
Vm_snk2 m_snk2 0 pwl(0 0 1u 1.5 140u 1.5 141u 0.6 240u 0.6 241u {vdd-0.6})

* Each reading is twenty whole clock periods at the end of its step, and the twenty before it
* must agree with it.
.meas tran isrc1_mid_before avg i(vm_src1) from=100u to=120u
.meas tran isrc2_mid_before avg i(vm_src2) from=100u to=120u
.meas tran isnk1_mid_before_in avg i(vm_snk1) from=100u to=120u
.meas tran isnk1_mid_before param='-isnk1_mid_before_in'
.meas tran isnk2_mid_before_in avg i(vm_snk2) from=100u to=120u
.meas tran isnk2_mid_before param='-isnk2_mid_before_in'
.meas tran isrc1_mid avg i(vm_src1) from=120u to=140u
.meas tran isrc2_mid avg i(vm_src2) from=120u to=140u
.meas tran isnk1_mid_in avg i(vm_snk1) from=120u to=140u
.meas tran isnk1_mid param='-isnk1_mid_in'
.meas tran isnk2_mid_in avg i(vm_snk2) from=120u to=140u
.meas tran isnk2_mid param='-isnk2_mid_in'
.meas tran isrc1_lo_before avg i(vm_src1) from=200u to=220u
.meas tran isrc2_lo_before avg i(vm_src2) from=200u to=220u
.meas tran isnk1_lo_before_in avg i(vm_snk1) from=200u to=220u
.meas tran isnk1_lo_before param='-isnk1_lo_before_in'
.meas tran isnk2_lo_before_in avg i(vm_snk2) from=200u to=220u
.meas tran isnk2_lo_before param='-isnk2_lo_before_in'
.meas tran isrc1_lo avg i(vm_src1) from=220u to=240u
.meas tran isrc2_lo avg i(vm_src2) from=220u to=240u
.meas tran isnk1_lo_in avg i(vm_snk1) from=220u to=240u
.meas tran isnk1_lo param='-isnk1_lo_in'
.meas tran isnk2_lo_in avg i(vm_snk2) from=220u to=240u
.meas tran isnk2_lo param='-isnk2_lo_in'
.meas tran isrc1_hi_before avg i(vm_src1) from=300u to=320u
.meas tran isrc2_hi_before avg i(vm_src2) from=300u to=320u
.meas tran isnk1_hi_before_in avg i(vm_snk1) from=300u to=320u
.meas tran isnk1_hi_before param='-isnk1_hi_before_in'
.meas tran isnk2_hi_before_in avg i(vm_snk2) from=300u to=320u
.meas tran isnk2_hi_before param='-isnk2_hi_before_in'
.meas tran isrc1_hi avg i(vm_src1) from=320u to=340u
.meas tran isrc2_hi avg i(vm_src2) from=320u to=340u
.meas tran isnk1_hi_in avg i(vm_snk1) from=320u to=340u
.meas tran isnk1_hi param='-isnk1_hi_in'
.meas tran isnk2_hi_in avg i(vm_snk2) from=320u to=340u
.meas tran isnk2_hi param='-isnk2_hi_in'

.control
set num_threads=1
set xtrtol=7
save i(vm_src1) i(vm_src2) i(vm_snk1) i(vm_snk2)
tran 20n 340u uic
quit
.endc
.end
