jointbias start-up from zero with PD low, both supply orders

.include $ROOT/benches/fixture.spice
.include $ROOT/netlist/jointbias.spice

.param fclk=1e6 vref=0.5 tper={1/fclk}
.param ramp={ramp_us*1e-6} first12=1
* the record runs 130 us past the end of the second ramp
.param tstop={(1 + 2*ramp_us + 130)*1e-6}

* supplies ramp in turn from 1 us; VDD12 first, then VDD first in the second case
Vdd VDD 0 pwl(0 0 {1u+first12*ramp} 0 {1u+(1+first12)*ramp} {vdd})
Vdd12 VDD12 0 pwl(0 0 {1u+(1-first12)*ramp} 0 {1u+(2-first12)*ramp} {vdd12})

* clock runs on VDD12 from the start and PD is held low
Vclk clk_i 0 pulse(0 {vdd12} 0 2n 2n {tper/2-2n} {tper})
Xclk clk_i CLK VDD12 0 drive12
Vpd pd_i 0 0
Xpd pd_i PD VDD12 0 drive12

* reference
Vref vref_i 0 {vref}
Xref vref_i VREF 0 vref_source

* macro
Xdut VDD 0 VDD12 CLK PD VREF ISRC1 ISRC2 ISNK1 ISNK2 READY jointbias

* outputs into their next stages at 1.5 V, which come up with VDD
Xl1 ISRC1 m_src1 0 next_stage
Xl2 ISRC2 m_src2 0 next_stage
Xl3 ISNK1 m_snk1 0 next_stage
Xl4 ISNK2 m_snk2 0 next_stage
Vm_src1 m_src1 0 pwl(0 0 {1u+first12*ramp} 0 {1u+(1+first12)*ramp} 1.5)
Vm_src2 m_src2 0 pwl(0 0 {1u+first12*ramp} 0 {1u+(1+first12)*ramp} 1.5)
Vm_snk1 m_snk1 0 pwl(0 0 {1u+first12*ramp} 0 {1u+(1+first12)*ramp} 1.5)
Vm_snk2 m_snk2 0 pwl(0 0 {1u+first12*ramp} 0 {1u+(1+first12)*ramp} 1.5)
XCready READY 0 cparasitic C=20f

* C reference, ramped by 1 V in 1 us
Vcref cref 0 pwl(0 0 0.1u 0 1.1u 1)
Xcref cref 0 c_reference

.meas tran icref avg i(vcref) from=0.3u to=0.9u
.meas tran iideal param='-icref*1e-6*fclk*vref'
.meas tran t_period param='tper'
.meas tran ready_threshold param='vdd12/2'
.meas tran t_release1 param='1u'
.meas tran t_release2 param='1u'

.tran 20n {tstop} uic

.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
echo "cases = 2"

save i(vm_src1) i(vm_src2) i(vm_snk1) i(vm_snk2) v(ready) i(vcref) v(VDD12) v(xdut.por12_n)

* The sequencer's power-on reset releases where por12_n last rises through half of VDD12,
* since both 1.2 V inverters are undefined while VDD12 is low. Case 1 has
* VDD12 first, so its reset waits for VDD and releases at the full VDD12.

run
let isrc1 = i(vm_src1)
let isrc2 = i(vm_src2)
let isnk1 = -i(vm_snk1)
let isnk2 = -i(vm_snk2)
let ready = v(ready)
wrdata wave1.txt isrc1 isrc2 isnk1 isnk2 ready
let por_margin = v(xdut.por12_n) - 0.5*v(vdd12)
meas tran por_release_vdd12_1 find v(vdd12) when por_margin=0 rise=last

alterparam first12=0
reset
run
let isrc1 = i(vm_src1)
let isrc2 = i(vm_src2)
let isnk1 = -i(vm_snk1)
let isnk2 = -i(vm_snk2)
let ready = v(ready)
wrdata wave2.txt isrc1 isrc2 isnk1 isnk2 ready
let por_margin = v(xdut.por12_n) - 0.5*v(vdd12)
meas tran por_release_vdd12_2 find v(vdd12) when por_margin=0 rise=last
quit
.endc
.end
