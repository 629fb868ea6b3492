jointbias model parameters: the servo loop at its operating point, broken at the gate buffer input

.include $ROOT/benches/fixture.spice

.param fclk=1e6 vref=0.5 lsc=150u lz=400u

* supplies
Vdd VDD 0 {vdd}
Vdd12 VDD12 0 {vdd12}

* clock held low and power-down released: phi1 stays open, so the switched C is out of the loop
Vclk clk_i 0 0
Xclk clk_i CLK VDD12 0 drive12
Vpd pd_i 0 0
Xpd pd_i PD VDD12 0 drive12
Xfast 0 fast VDD12 0 drive12

* reference, with an AC input for the OTA's transconductance
Vref vref_i 0 dc {vref} ac 0
Xref vref_i VREF 0 vref_source

* the macro's blocks, with the break between the OTA output and the gate buffer
xclk CLK PD VDD12 VDD 0 sc_hold phi1 phi2 pd_hv pd_hv_n clk_hv fast fast_hv clkgen
xcore phi1 phi2 sc_hold fast_hv VREF vsc vota vcz vgp VDD 0 sc_core
Vbreak vota_b vota dc 0 ac 1
xbank VDD 0 vota_b vgp vgn vmirror ISRC1 ISRC2 ISNK1 ISNK2 mirror_bank
xstart VDD 0 VDD12 pd_hv pd_hv_n clk_hv vgp vota vcz vgn sc_hold bias_ok bias_ok12 por12_n startup
XCW1 phi1 0 cparasitic C=15f
XCW2 phi2 0 cparasitic C=15f
XCW3 vsc 0 cparasitic C=10f
XCW4 vota 0 cparasitic C=10f
XCW5 vgp VDD cparasitic C=10f
XCW6 sc_hold 0 cparasitic C=10f

* reference current, from the mirror into the hold node
Vmirror vmirror vsc 0

* running state of the preset flop and the VDD detector
.include $ROOT/benches/dc_hold.spice

* The preset is taken from the same operating point with the flop's master node pulled low,
* which closes the preset gates. Rpreset is 1 TOhm until then.
Rpreset xstart.m 0 1e12

* rhigh stand-ins for 1/(f*C) and 1/(f*Cz), their lengths set below at this corner and temperature
Vmref vsc rsc 0
XRsc rsc 0 0 rhigh w=0.5e-6 l={lsc} b=0 m=1 mm_ok=0
XRz vota vcz 0 rhigh w=0.5e-6 l={lz} b=0 m=1 mm_ok=0

* two rhigh pieces at 0.5 V give the length per ohm here
Vcal1 cal1 0 0.5
XRcal1 cal1 0 0 rhigh w=0.5e-6 l=100e-6 b=0 m=1 mm_ok=0
Vcal2 cal2 0 0.5
XRcal2 cal2 0 0 rhigh w=0.5e-6 l=200e-6 b=0 m=1 mm_ok=0

* C of the eight units at this corner, for an AC probe
Vcref cref 0 dc 0 ac 0
Xcref cref 0 c_reference

* AC short of the OTA output for its transconductance, open (1 aF) for the loop gain
Vgm vota gm 0
Cgm gm 0 1e-18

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

* as in the loop bench: 1 TOhm from every node lets the Newton operating point converge,
* and abstol of 1 pA keeps the reference current exact at ff, 125 C
.option rshunt=1e12 itl1=500 abstol=1e-12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* these must equal fclk and vref above, and the unit counts of C and Cz in sc_core
let fclk = 1e6
let vref = 0.5
let c_units = 8
let cz_units = 3
let t_period = 1/fclk
print fclk
print vref

* C at this corner
alter vcref acmag=1
alter vbreak acmag=0
ac lin 1 1e6 1e6
let c_reference = -imag(i(vcref))/(2*pi*1e6)
set cmeas = $&c_reference
print c_reference
alter vcref acmag=0
alter vbreak acmag=1

* rhigh lengths for 1/(f*C) and 1/(f*Cz), from a straight line through the two pieces
op
let r1 = -0.5/i(vcal1)
let r2 = -0.5/i(vcal2)
let rtarget = 1/(fclk*$cmeas)
let lsc = 100e-6 + 100e-6*(rtarget - r1)/(r2 - r1)
alterparam lsc=$&lsc
let rztarget = c_units/(cz_units*fclk*$cmeas)
let lz = 100e-6 + 100e-6*(rztarget - r1)/(r2 - r1)
alterparam lz=$&lz
reset

* regulated operating point: offset, reference current and the outputs
op
let iref_dc = i(vmref)
let iideal = fclk*$cmeas*vref
let vsc_dc = v(vsc)
let vref_dc = v(VREF)
let vota_dc = v(vota)
let imirror_dc = i(vmirror)
let isrc1_dc = i(vm_src1)
let isrc2_dc = i(vm_src2)
let isnk1_dc = -i(vm_snk1)
let isnk2_dc = -i(vm_snk2)
print iref_dc
print iideal
print vsc_dc
print vref_dc
print vota_dc
print imirror_dc
print isrc1_dc
print isrc2_dc
print isnk1_dc
print isnk2_dc

* loop gain, and the OTA's gain from vsc to vota, down to where Cc no longer integrates
ac dec 20 1e-3 10meg
let loop_gain = -v(vota)/v(vota_b)
let tre = real(loop_gain)
let tim = imag(loop_gain)
let ota_gain = -v(vota)/v(vsc)
let gre = real(ota_gain)
let gim = imag(ota_gain)
let mirror_gm = i(vmirror)/v(vota_b)
let mre = real(mirror_gm)
let mim = imag(mirror_gm)
wrdata loop.txt tre tim gre gim mre mim

* OTA transconductance: output shorted to AC ground through Vgm, VREF driven. VREF is the
* input that turns the output current down, so the sign is taken off.
alter cgm 1
alter vbreak acmag=0
alter vref acmag=1
ac lin 1 1e3 1e3
let gm_ota = -real(i(vgm)/(v(VREF) - v(vsc)))
print gm_ota
alter cgm 1e-18
alter vref acmag=0

* preset: master node of the flop pulled low, so the replica holds vota and vcz
alter rpreset 1
op
let isrc1_preset = i(vm_src1)
let isrc2_preset = i(vm_src2)
let isnk1_preset = -i(vm_snk1)
let isnk2_preset = -i(vm_snk2)
let vota_preset = v(vota)
print isrc1_preset
print isrc2_preset
print isnk1_preset
print isnk2_preset
print vota_preset
quit
.endc
.end
