v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 140 {}
T {@symname} -70 -40 0 0 0.25 0.25 {}
T {@name} -70 -60 0 0 0.25 0.25 {}
B 5 -82.5 17.5 -77.5 22.5 {name=phi1 dir=in}
L 4 -100 20 -80 20 {}
T {phi1} -75 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=phi2 dir=in}
L 4 -100 40 -80 40 {}
T {phi2} -75 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=sc_hold dir=in}
L 4 -100 60 -80 60 {}
T {sc_hold} -75 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=vsc dir=inout}
L 4 -100 80 -80 80 {}
T {vsc} -75 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=VREF dir=inout}
L 4 -100 100 -80 100 {}
T {VREF} -75 94 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=VSS dir=inout}
L 4 -100 120 -80 120 {}
T {VSS} -75 114 0 0 0.15 0.15 {}
