v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {switched capacitor C, hold capacitor Ch and their switches} -200 -420 0 0 0.4 0.4 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=phi1}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=phi2}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=sc_hold}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=vsc}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=VREF}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=VSS}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=MS1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=vsc}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=phi1}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=vx}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VSS}
T {minimum switch, Ron*C about 10 ns, 1 fC injected} 60 -220 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MS2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=vx}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=phi2}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=VSS}
T {minimum switch, empties C to ground} 60 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MSH l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l9 lab=vsc}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=sc_hold}
C {lab_pin.sym} 20 230 0 0 {name=l11 lab=VREF}
C {lab_pin.sym} 20 200 0 0 {name=l12 lab=VSS}
T {holds vsc at VREF, 10 mV at the 1 uA of a preset} 60 180 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 400 -200 0 0 {name=CS[7:0] model=cap_cmim w=12.8e-6 l=12.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -230 0 0 {name=l13 lab=vx}
C {lab_pin.sym} 400 -170 0 0 {name=l14 lab=VSS}
T {C, 8 units of 248 fF, 2 pF in all} 440 -220 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CH model=cap_cmim w=12.8e-6 l=12.8e-6 m=160 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l15 lab=vsc}
C {lab_pin.sym} 400 30 0 0 {name=l16 lab=VSS}
T {Ch, 160 units, so C/2Ch is 2.5%} 440 -20 0 0 0.2 0.2 {}
