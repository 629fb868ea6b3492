jointbias servo OTA input offset, from the closed loop at its DC operating point

.include $ROOT/benches/fixture.spice

.param fclk=1e6 vref=0.5 lsc=150u lz=400u fast=0

* supplies
Vdd VDD 0 {vdd}
Vdd12 VDD12 0 {vdd12}

* clock held low and power-down released, so the switched capacitors are open
Vclk clk_i 0 0
Xclk clk_i CLK VDD12 0 drive12
Vpd pd_i 0 0
Xpd pd_i PD VDD12 0 drive12

* gear, normal first and then fast
Vfast fast_i 0 {fast*vdd12}
Xfast fast_i fast VDD12 0 drive12

* reference
Vref vref_i 0 {vref}
Xref vref_i VREF 0 vref_source

* the macro's blocks, loop closed. The OTA output carries no DC current, so vsc sits
* one input offset away from VREF whatever the mirrors do, in either gear.
xclk CLK PD VDD12 VDD 0 sc_hold phi1 phi2 pd_hv pd_hv_n clk_hv fast fast_hv clkgen
xcore phi1 phi2 sc_hold fast_hv VREF vsc vota vcz vgp VDD 0 sc_core
xbank VDD 0 vota vgp vgn vsc ISRC1 ISRC2 ISNK1 ISNK2 mirror_bank
xstart VDD 0 VDD12 pd_hv pd_hv_n clk_hv vgp vota vcz vgn sc_hold bias_ok bias_ok12 por12_n startup
XCW1 phi1 0 cparasitic C=15f
XCW2 phi2 0 cparasitic C=15f
XCW3 vsc 0 cparasitic C=10f
XCW4 vota 0 cparasitic C=10f
XCW5 vgp VDD cparasitic C=10f
XCW6 sc_hold 0 cparasitic C=10f

* running state of the preset flop and the VDD detector
.include $ROOT/benches/dc_hold.spice

* rhigh stand-ins for 1/(f*C) and 1/(f*Cz), their lengths set below at this corner and temperature.
* They and their calibration pieces carry no mismatch, so that a sample measures the OTA and not them.
Vmref vsc rsc 0
XRsc rsc 0 0 rhigh w=0.5e-6 l={lsc} b=0 m=1 mm_ok=0
XRz vota vcz 0 rhigh w=0.5e-6 l={lz} b=0 m=1 mm_ok=0

* two rhigh pieces at 0.5 V give the length per ohm here
Vcal1 cal1 0 0.5
XRcal1 cal1 0 0 rhigh w=0.5e-6 l=100e-6 b=0 m=1 mm_ok=0
Vcal2 cal2 0 0.5
XRcal2 cal2 0 0 rhigh w=0.5e-6 l=200e-6 b=0 m=1 mm_ok=0

* C reference for an AC probe
Vcref cref 0 dc 0 ac 1
Xcref cref 0 c_reference

* outputs into their next stages at 1.5 V
Xl1 ISRC1 m_src1 0 next_stage
Xl2 ISRC2 m_src2 0 next_stage
Xl3 ISNK1 m_snk1 0 next_stage
Xl4 ISNK2 m_snk2 0 next_stage
Vm_src1 m_src1 0 1.5
Vm_src2 m_src2 0 1.5
Vm_snk1 m_snk1 0 1.5
Vm_snk2 m_snk2 0 1.5

* start the self-biased loop near its operating point, not in its zero-current state
.nodeset v(vota)={vdd-1.6} v(vcz)={vdd-1.6} v(vgp)={vdd-0.9} v(vsc)=0.5 v(vgn)=0.8 v(xstart.ct)={vdd} v(xstart.x)=0 v(bias_ok)={vdd}
.nodeset v(xcore.xota.vt)=1.3 v(xcore.xota.vbn)=1.1 v(xcore.xota.vcn)=1.5 v(xcore.xota.vcp)={vdd-1.1}

* 1 TOhm from every node lets the Newton operating point converge, and abstol of 1 pA keeps
* the reference current exact at ff, 125 C, as in the loop bench
.option rshunt=1e12 itl1=500 abstol=1e-12

.control
set num_threads=1

* these must equal fclk and vref above, and the unit counts of C and Cz in sc_core
let fclk = 1e6
let vref = 0.5
let c_units = 8
let cz_units = 3
echo "vref = $&vref"

* C at this corner
ac lin 1 1e6 1e6
let cmeas = -imag(i(vcref))/(2*pi*1e6)
set cmeas = $&cmeas

* rhigh lengths from a straight line through the two pieces
op
let r1 = -0.5/i(vcal1)
let r2 = -0.5/i(vcal2)
let lsc = 100e-6 + 100e-6*(1/(fclk*$cmeas) - r1)/(r2 - r1)
let lz = 100e-6 + 100e-6*(c_units/(cz_units*fclk*$cmeas) - r1)/(r2 - r1)
alterparam lsc=$&lsc
alterparam lz=$&lz
reset

op
let iref_dc = i(vmref)
let iideal = fclk*$cmeas*vref
let vsc_dc = v(vsc)
let vref_dc = v(VREF)
echo "iref_dc = $&iref_dc"
echo "iideal = $&iideal"
echo "vsc_dc = $&vsc_dc"
echo "vref_dc = $&vref_dc"

alterparam fast=1
reset
op
let iref_fast_dc = i(vmref)
let vsc_fast_dc = v(vsc)
echo "iref_fast_dc = $&iref_fast_dc"
echo "vsc_fast_dc = $&vsc_fast_dc"
quit
.endc
.end
