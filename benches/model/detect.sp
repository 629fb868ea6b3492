jointbias model parameters: thresholds of the clock generator's VDD12 and VDD detectors

.include $ROOT/benches/fixture.spice

* VDD12 up and down over 100 us each with VDD at the corner, then VDD down to 1.5 V and up again
Vdd VDD 0 pwl(0 0 1u {vdd} 240u {vdd} 340u 1.5 440u {vdd})
Vdd12 VDD12 0 pwl(0 0 10u 0 110u {vdd12} 120u {vdd12} 220u 0 230u {vdd12})

* clock held low and power-down released, so pd_hv follows the detectors alone
Vclk clk_i 0 0
Xclk clk_i CLK VDD12 0 drive12
Vpd pd_i 0 0
Xpd pd_i PD VDD12 0 drive12
Xfast 0 fast VDD12 0 drive12

xclk CLK PD VDD12 VDD 0 0 phi1 phi2 pd_hv pd_hv_n clk_hv fast fast_hv clkgen
XCW1 phi1 0 cparasitic C=15f
XCW2 phi2 0 cparasitic C=15f
XCW9 pd_hv 0 cparasitic C=10f
XCW10 pd_hv_n 0 cparasitic C=10f
XCW11 clk_hv 0 cparasitic C=10f

* half of VDD, the level at which pd_hv is read
Bhalf half 0 v=v(VDD)/2

.meas tran vdd12_rise find v(VDD12) when v(pd_hv)=v(half) fall=1 from=10u to=120u
.meas tran vdd12_fall find v(VDD12) when v(pd_hv)=v(half) rise=1 from=120u to=230u
.meas tran vdd_fall find v(VDD) when v(pd_hv)=v(half) rise=1 from=240u to=340u
.meas tran vdd_rise find v(VDD) when v(pd_hv)=v(half) fall=1 from=340u to=440u

.control
set num_threads=1
save v(VDD) v(VDD12) v(pd_hv) v(half)
tran 50n 440u uic
quit
.endc
.end
