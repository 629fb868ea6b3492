* sc_core as xschem writes it, cut down to its capacitors
.subckt sc_core phi1 phi2 sc_hold VREF vsc vota vcz vgp VDD VSS
xarray phi1 phi2 sc_hold vsc VREF VSS sc_switch_array
xota VDD VSS vsc VREF vota vcz vgp phi1 phi2 servo_ota
.ends

.subckt sc_switch_array phi1 phi2 sc_hold vsc VREF VSS
XMS1 vsc phi1 vx VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
XCS[1] vx VSS cap_cmim w=12.8e-6 l=12.8e-6 m=4
XCS[0] vx VSS cap_cmim w=12.8e-6 l=12.8e-6 m=4
XCH vsc VSS cap_cmim w=12.8e-6 l=12.8e-6 m=160
.ends

.subckt servo_ota VDD VSS vsc VREF vota vcz vgp phi1 phi2
XCZ cz VDD cap_cmim w=12.8e-6 l=12.8e-6 m=3
XCC vcz VDD cap_cmim w=12.8e-6 l=12.8e-6 m=60
XC2 vota VDD cap_cmim w=12.8e-6 l=12.8e-6 m=4
.ends
