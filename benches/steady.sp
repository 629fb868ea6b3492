jointbias steady state with the outputs at 1.5 V

.include $ROOT/benches/fixture.spice
.include $ROOT/netlist/jointbias.spice

.param fclk=1e6 vref=0.5 tper={1/fclk} duty=0.5
.param trel=4u

* supplies, up from zero in 1 us with PD high, so no operating point is needed
Vdd VDD 0 pwl(0 0 1u {vdd})
Vdd12 VDD12 0 pwl(0 0 1u {vdd12})

* clock and power-down; the preset after the release starts the loop near its operating point
Vclk clk_i 0 pulse(0 {vdd12} 0 2n 2n {duty*tper-2n} {tper})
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

* C reference, ramped by 1 V in 1 us
Vcref cref 0 pwl(0 0 0.1u 0 1.1u 1)
Xcref cref 0 c_reference

* average over ten whole clock periods once the loop has settled, and the ten before
* them, which must agree
.meas tran icref avg i(vcref) from=0.3u to=0.9u
.meas tran iideal param='-icref*1e-6*fclk*vref'
.meas tran isrc1 avg i(vm_src1) from=90u to=100u
.meas tran isrc2 avg i(vm_src2) from=90u to=100u
.meas tran isnk1_in avg i(vm_snk1) from=90u to=100u
.meas tran isnk2_in avg i(vm_snk2) from=90u to=100u
.meas tran isnk1 param='-isnk1_in'
.meas tran isnk2 param='-isnk2_in'
.meas tran isrc1_before avg i(vm_src1) from=80u to=90u
.meas tran isrc2_before avg i(vm_src2) from=80u to=90u
.meas tran isnk1_before_in avg i(vm_snk1) from=80u to=90u
.meas tran isnk2_before_in avg i(vm_snk2) from=80u to=90u
.meas tran isnk1_before param='-isnk1_before_in'
.meas tran isnk2_before param='-isnk2_before_in'
.meas tran idd avg i(vdd) from=90u to=100u
.meas tran idd_ua param='-idd*1e6'

* for the settling time, read by the post from the outputs' record
.meas tran t_release param='trel'
.meas tran t_period param='tper'

.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
save i(vm_src1) i(vm_src2) i(vm_snk1) i(vm_snk2) i(vdd) i(vcref)
tran 20n 100u uic
let isrc1 = i(vm_src1)
let isrc2 = i(vm_src2)
let isnk1 = -i(vm_snk1)
let isnk2 = -i(vm_snk2)
wrdata wave.txt isrc1 isrc2 isnk1 isnk2
quit
.endc
.end
