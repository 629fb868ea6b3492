jointbias supply current in power-down

.include $ROOT/benches/fixture.spice
.include $ROOT/netlist/jointbias.spice

.param fclk=1e6 vref=0.5 tper={1/fclk}

* supplies, up from zero in 1 us with PD high, so no operating point is needed
Vdd VDD 0 pwl(0 0 1u {vdd})
Vdd12 VDD12 0 pwl(0 0 1u {vdd12})

* the clock keeps running while PD is held high
Vclk clk_i 0 pulse(0 {vdd12} 0 2n 2n {tper/2-2n} {tper})
Xclk clk_i CLK VDD12 0 drive12
Vpd pd_i 0 pwl(0 0 1u {vdd12})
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

* ten whole clock periods, once the start-up charge has settled
.meas tran idd avg i(vdd) from=40u to=50u
.meas tran idd_pd_na param='-idd*1e9'

.control
set num_threads=1
set xtrtol=7
save i(vdd)
tran 20n 50u uic
quit
.endc
.end
