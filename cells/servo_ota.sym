v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 240 {}
T {@symname} -70 -40 0 0 0.25 0.25 {}
T {@name} -70 -60 0 0 0.25 0.25 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VDD dir=inout}
L 4 -100 20 -80 20 {}
T {VDD} -75 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=VSS dir=inout}
L 4 -100 40 -80 40 {}
T {VSS} -75 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=vsc dir=in}
L 4 -100 60 -80 60 {}
T {vsc} -75 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=VREF dir=in}
L 4 -100 80 -80 80 {}
T {VREF} -75 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=vota dir=out}
L 4 -100 100 -80 100 {}
T {vota} -75 94 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=vcz dir=inout}
L 4 -100 120 -80 120 {}
T {vcz} -75 114 0 0 0.15 0.15 {}
B 5 -82.5 137.5 -77.5 142.5 {name=vgp dir=in}
L 4 -100 140 -80 140 {}
T {vgp} -75 134 0 0 0.15 0.15 {}
B 5 -82.5 157.5 -77.5 162.5 {name=phi1 dir=in}
L 4 -100 160 -80 160 {}
T {phi1} -75 154 0 0 0.15 0.15 {}
B 5 -82.5 177.5 -77.5 182.5 {name=phi2 dir=in}
L 4 -100 180 -80 180 {}
T {phi2} -75 174 0 0 0.15 0.15 {}
B 5 -82.5 197.5 -77.5 202.5 {name=sc_hold dir=in}
L 4 -100 200 -80 200 {}
T {sc_hold} -75 194 0 0 0.15 0.15 {}
B 5 -82.5 217.5 -77.5 222.5 {name=fast_hv dir=in}
L 4 -100 220 -80 220 {}
T {fast_hv} -75 214 0 0 0.15 0.15 {}
