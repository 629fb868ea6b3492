jointbias wake-up from power-down, released in either clock phase and with late clocks

.include $ROOT/benches/fixture.spice
.include $ROOT/netlist/jointbias.spice

.param fclk=1e6 vref=0.5 tper={1/fclk}
* release in the high phase of CLK, then in the low phase, then with CLK starting 50 us
* and 1 ms after release
.param trel_high=10.25u trel_low=10.75u trel={trel_high} tclk=0

* supplies, up from zero in 1 us with PD high, so no operating point is needed
Vdd VDD 0 pwl(0 0 1u {vdd})
Vdd12 VDD12 0 pwl(0 0 1u {vdd12})

* clock and power-down through 1.2 V drivers; CLK is high in the first half of each period
Vclk clk_i 0 pulse(0 {vdd12} {tclk} 2n 2n {tper/2-2n} {tper})
Xclk clk_i CLK VDD12 0 drive12
Vpd pd_i 0 pwl(0 0 1u {vdd12} {trel} {vdd12} {trel+2n} 0)
Xpd pd_i PD VDD12 0 drive12

* reference
Vref vref_i 0 {vref}
Xref vref_i VREF 0 vref_source

* macro
Xdut VDD 0 VDD12 CLK PD VREF ISRC1 ISRC2 ISNK1 ISNK2 READY jointbias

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
XCready READY 0 cparasitic C=20f

* C reference, ramped by 1 V in 1 us
Vcref cref 0 pwl(0 0 0.1u 0 1.1u 1)
Xcref cref 0 c_reference

.meas tran icref avg i(vcref) from=0.3u to=0.9u
.meas tran iideal param='-icref*1e-6*fclk*vref'
.meas tran t_period param='tper'
.meas tran ready_threshold param='vdd12/2'
.meas tran t_release1 param='trel_high'
.meas tran t_release2 param='trel_low'
.meas tran t_release3 param='trel_high'
* with CLK 1 ms late nothing can settle before the clock, so that case counts from its first edge
.meas tran t_release4 param='trel_high+1m'

.control
set num_threads=1
* ngspice cuts trtol to 1 for any XSPICE device. The bridges carry only logic
* levels, so the analog steps keep the usual tolerance, at half the run time.
set xtrtol=7
set wr_singlescale
set wr_vecnames
echo "cases = 4"
save i(vm_src1) i(vm_src2) i(vm_snk1) i(vm_snk2) v(ready) i(vcref)

* Each record ends about 60 us after READY, which leaves the post a settled tail.
* CLK 1 ms late runs first, while the process is fresh: after three resets of the
* co-simulation it stopped at release with "timestep too small". The step may grow
* through the millisecond without a clock. Its record ends 30 us after READY (the
* outputs settle within 50 us of the first edge): at 1170 us the tt run stopped at
* the rising CLK edge of 1158.25 us with "timestep too small".
alterparam tclk=1010.25u
reset
tran 20n 1140u 0 100n uic
let isrc1 = i(vm_src1)
let isrc2 = i(vm_src2)
let isnk1 = -i(vm_snk1)
let isnk2 = -i(vm_snk2)
let ready = v(ready)
wrdata wave4.txt isrc1 isrc2 isnk1 isnk2 ready

alterparam tclk=0
reset
tran 20n 170u uic
let isrc1 = i(vm_src1)
let isrc2 = i(vm_src2)
let isnk1 = -i(vm_snk1)
let isnk2 = -i(vm_snk2)
let ready = v(ready)
wrdata wave1.txt isrc1 isrc2 isnk1 isnk2 ready

alterparam trel=10.75u
reset
tran 20n 170u uic
let isrc1 = i(vm_src1)
let isrc2 = i(vm_src2)
let isnk1 = -i(vm_snk1)
let isnk2 = -i(vm_snk2)
let ready = v(ready)
wrdata wave2.txt isrc1 isrc2 isnk1 isnk2 ready

alterparam trel=10.25u
alterparam tclk=60u
reset
tran 20n 220u uic
let isrc1 = i(vm_src1)
let isrc2 = i(vm_src2)
let isnk1 = -i(vm_snk1)
let isnk2 = -i(vm_snk2)
let ready = v(ready)
wrdata wave3.txt isrc1 isrc2 isnk1 isnk2 ready
quit
.endc
.end
