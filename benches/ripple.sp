jointbias output ripple with 50 mV of 200 kHz on VDD

.include $ROOT/benches/fixture.spice
.include $ROOT/netlist/jointbias.spice

.param fclk=1e6 vref=0.5 tper={1/fclk}

* supply with 50 mV peak to peak at 200 kHz. An ngspice source keeps only its last
* waveform, so the tone sits in a source of its own in series with the ramp.
Vdd vdd_dc 0 pwl(0 0 1u {vdd})
Vripple VDD vdd_dc sin(0 25m 200k)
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

* Eight whole ripple periods. At ff, 125 C the output still drifts by 0.1% across the window
* when it starts 80 us after release, so it starts at 100 us.
.meas tran t_from param='100u'
.meas tran t_to param='140u'

.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(VDD) i(vm_src1) i(vm_src2) i(vm_snk1) i(vm_snk2)
tran 10n 140u uic
let isrc1 = i(vm_src1)
let isrc2 = i(vm_src2)
let isnk1 = -i(vm_snk1)
let isnk2 = -i(vm_snk2)
let vdd = v(VDD)
wrdata wave.txt isrc1 isrc2 isnk1 isnk2 vdd
quit
.endc
.end
