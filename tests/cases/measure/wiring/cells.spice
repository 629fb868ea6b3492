* hand-written netlist in the form that signoff's extraction takes, for the wiring tests
.subckt sc_core phi1 phi2 sc_hold VREF vsc vota vcz vgp VDD VSS
X0 xarray_vx VSS cap_cmim l=12.8u w=12.8u
X1 xarray_vx VSS cap_cmim l=12.8u w=12.8u
X2 vsc VSS cap_cmim l=12.8u w=12.8u
X3 vsc phi1 xarray_vx VSS sg13_hv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.45u
Cw0 VSS xarray_vx 6.5e-15
Cw1 xarray_vx VSS 1.5f
Cw2 phi1 xarray_vx 2e-17
Cw3 vsc xarray_vx 5.0e-17
Cw4 xarray_vx vsc 1.0e-17
Cw5 VSS vsc 3.8e-13
.ends sc_core

* cap_unit, extracted by Magic
.subckt cap_unit top VSS
X0 top VSS cap_cmim l=12.8u w=12.8u
Cw0 VSS top 1.0e-16
Cw1 top untied_substrate 1.1e-15
Cw2 VSS untied_substrate 2.9e-15
Rsubstrate untied_substrate 0 1m
.ends cap_unit
