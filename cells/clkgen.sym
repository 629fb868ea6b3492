v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 100 -120 100 160 {}
L 4 100 160 -100 160 {}
L 4 -100 160 -100 -120 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=CLK dir=in}
L 4 -140 -80 -100 -80 {}
T {CLK} -95 -86 0 0 0.2 0.2 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=PD dir=in}
L 4 -140 -40 -100 -40 {}
T {PD} -95 -46 0 0 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=VDD12 dir=inout}
L 4 -140 0 -100 0 {}
T {VDD12} -95 -6 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=VDD dir=inout}
L 4 -140 40 -100 40 {}
T {VDD} -95 34 0 0 0.2 0.2 {}
B 5 -142.5 77.5 -137.5 82.5 {name=VSS dir=inout}
L 4 -140 80 -100 80 {}
T {VSS} -95 74 0 0 0.2 0.2 {}
B 5 -142.5 97.5 -137.5 102.5 {name=sc_hold dir=in}
L 4 -140 100 -100 100 {}
T {sc_hold} -95 94 0 0 0.2 0.2 {}
B 5 137.5 -62.5 142.5 -57.5 {name=phi1 dir=out}
L 4 100 -60 140 -60 {}
T {phi1} 95 -66 0 1 0.2 0.2 {}
B 5 137.5 -22.5 142.5 -17.5 {name=phi2 dir=out}
L 4 100 -20 140 -20 {}
T {phi2} 95 -26 0 1 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=pd_hv dir=out}
L 4 100 20 140 20 {}
T {pd_hv} 95 14 0 1 0.2 0.2 {}
B 5 137.5 57.5 142.5 62.5 {name=pd_hv_n dir=out}
L 4 100 60 140 60 {}
T {pd_hv_n} 95 54 0 1 0.2 0.2 {}
B 5 137.5 97.5 142.5 102.5 {name=clk_hv dir=out}
L 4 100 100 140 100 {}
T {clk_hv} 95 94 0 1 0.2 0.2 {}
B 5 -142.5 137.5 -137.5 142.5 {name=fast dir=in}
L 4 -140 140 -100 140 {}
T {fast} -95 134 0 0 0.2 0.2 {}
B 5 137.5 137.5 142.5 142.5 {name=fast_hv dir=out}
L 4 100 140 140 140 {}
T {fast_hv} 95 134 0 1 0.2 0.2 {}
T {@symname} -40 -140 0 0 0.25 0.25 {}
T {@name} -40 165 0 0 0.25 0.25 {}
