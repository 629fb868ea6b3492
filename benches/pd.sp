jointbias supply current in power-down, entered from power-up and after operation

.include $ROOT/benches/fixture.spice
.include $ROOT/netlist/jointbias.spice

* PD is high from power-up, falls in the high phase of CLK and rises again after 40 us of
* operation, which is how a user enters power-down
.param fclk=1e6 vref=0.5 tper={1/fclk}
.param trel=50.25u trun=40u tpd={trel+trun}

* supplies, up from zero in 1 us with PD high, so no operating point is needed
Vdd VDD 0 pwl(0 0 1u {vdd})
Vdd12 VDD12 0 pwl(0 0 1u {vdd12})

* the clock keeps running through both power-downs
Vclk clk_i 0 pulse(0 {vdd12} 0 2n 2n {tper/2-2n} {tper})
Xclk clk_i CLK VDD12 0 drive12
Vpd pd_i 0 pwl(0 0 1u {vdd12} {trel} {vdd12} {trel+2n} 0 {tpd} 0 {tpd+2n} {vdd12})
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

* C reference, ramped by 1 V in 1 us, so the post can check that the outputs ran at f*C*Vref
Vcref cref 0 pwl(0 0 0.1u 0 1.1u 1)
Xcref cref 0 c_reference

.meas tran icref avg i(vcref) from=0.3u to=0.9u
.meas tran iideal param='-icref*1e-6*fclk*vref'
.meas tran t_period param='tper'
.meas tran t_release param='trel'
.meas tran t_pd param='tpd'
.meas tran pd_high param='vdd12'

.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
* the start-up block's Vgs/R source, its preset replica and the bias nodes, for the design notes
save i(vdd) i(vm_src1) i(vm_src2) i(vm_snk1) i(vm_snk2) v(pd) i(vcref)
save v(xdut.xanalog.xstart.rbd) v(xdut.xanalog.xstart.ra) v(xdut.xanalog.xstart.rc)
save v(xdut.xanalog.xstart.pre) v(xdut.xanalog.xstart.nb) v(xdut.xanalog.pd_hv)
save v(xdut.xanalog.vgp) v(xdut.xanalog.vota) v(xdut.xanalog.vcz) v(xdut.xanalog.vgn) v(xdut.xanalog.vsc)
* to tpd + 40 us, 40 us into the second power-down
tran 20n 130.25u uic
let idd = -i(vdd)
let isrc1 = i(vm_src1)
let isrc2 = i(vm_src2)
let isnk1 = -i(vm_snk1)
let isnk2 = -i(vm_snk2)
let pd = v(pd)
wrdata wave.txt idd isrc1 isrc2 isnk1 isnk2 pd
let rbd = v(xdut.xanalog.xstart.rbd)
let ra = v(xdut.xanalog.xstart.ra)
let rc = v(xdut.xanalog.xstart.rc)
let pre = v(xdut.xanalog.xstart.pre)
let nb = v(xdut.xanalog.xstart.nb)
let pd_hv = v(xdut.xanalog.pd_hv)
let vgp = v(xdut.xanalog.vgp)
let vota = v(xdut.xanalog.vota)
let vcz = v(xdut.xanalog.vcz)
let vgn = v(xdut.xanalog.vgn)
let vsc = v(xdut.xanalog.vsc)
wrdata nodes.txt rbd ra rc pre nb pd_hv vgp vota vcz vgn vsc
quit
.endc
.end
