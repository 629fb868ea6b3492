jointbias line regulation, supply stepped from 3.0 V to 3.6 V

.include $ROOT/benches/fixture.spice
.include $ROOT/netlist/jointbias.spice

.param fclk=1e6 vref=0.5 tper={1/fclk}
* the step spans the specified 3.0 V to 3.6 V, which holds every corner's own supply
.param vdd_lo={min(vdd, 3.0)} vdd_hi={max(vdd, 3.6)}

* supply: vdd_lo, then a 10 us ramp to vdd_hi at 140 us
Vdd VDD 0 pwl(0 0 1u {vdd_lo} 140u {vdd_lo} 150u {vdd_hi})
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

* Each reading is twenty whole clock periods, and the twenty before it must agree with it.
* At ff, 125 C the loop still moves by more than 0.05% between such windows 100 us after
* release and 60 us after the supply step, so each reading ends about 100 us after its change.
.meas tran isrc1_lo_before avg i(vm_src1) from=100u to=120u
.meas tran isrc2_lo_before avg i(vm_src2) from=100u to=120u
.meas tran isnk1_lo_before_in avg i(vm_snk1) from=100u to=120u
.meas tran isnk1_lo_before param='-isnk1_lo_before_in'
.meas tran isnk2_lo_before_in avg i(vm_snk2) from=100u to=120u
.meas tran isnk2_lo_before param='-isnk2_lo_before_in'
.meas tran isrc1_lo avg i(vm_src1) from=120u to=140u
.meas tran isrc2_lo avg i(vm_src2) from=120u to=140u
.meas tran isnk1_lo_in avg i(vm_snk1) from=120u to=140u
.meas tran isnk1_lo param='-isnk1_lo_in'
.meas tran isnk2_lo_in avg i(vm_snk2) from=120u to=140u
.meas tran isnk2_lo param='-isnk2_lo_in'
.meas tran isrc1_hi_before avg i(vm_src1) from=200u to=220u
.meas tran isrc2_hi_before avg i(vm_src2) from=200u to=220u
.meas tran isnk1_hi_before_in avg i(vm_snk1) from=200u to=220u
.meas tran isnk1_hi_before param='-isnk1_hi_before_in'
.meas tran isnk2_hi_before_in avg i(vm_snk2) from=200u to=220u
.meas tran isnk2_hi_before param='-isnk2_hi_before_in'
.meas tran isrc1_hi avg i(vm_src1) from=220u to=240u
.meas tran isrc2_hi avg i(vm_src2) from=220u to=240u
.meas tran isnk1_hi_in avg i(vm_snk1) from=220u to=240u
.meas tran isnk1_hi param='-isnk1_hi_in'
.meas tran isnk2_hi_in avg i(vm_snk2) from=220u to=240u
.meas tran isnk2_hi param='-isnk2_hi_in'
.meas tran vdd_lo param='vdd_lo'
.meas tran vdd_hi param='vdd_hi'

.control
set num_threads=1
set xtrtol=7
save i(vm_src1) i(vm_src2) i(vm_snk1) i(vm_snk2)
tran 20n 240u uic
quit
.endc
.end
