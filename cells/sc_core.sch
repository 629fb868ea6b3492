v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {drawn core: switched-capacitor resistor, hold capacitor and servo OTA} -300 -300 0 0 0.4 0.4 {}
C {ipin.sym} -500 -200 0 0 {name=p1 lab=phi1}
C {ipin.sym} -500 -160 0 0 {name=p2 lab=phi2}
C {ipin.sym} -500 -120 0 0 {name=p3 lab=sc_hold}
C {ipin.sym} -500 -100 0 0 {name=p11 lab=fast_hv}
C {iopin.sym} -500 -80 0 0 {name=p4 lab=VREF}
C {iopin.sym} -500 -40 0 0 {name=p5 lab=vsc}
C {opin.sym} -500 0 0 0 {name=p6 lab=vota}
C {iopin.sym} -500 40 0 0 {name=p7 lab=vcz}
C {ipin.sym} -500 80 0 0 {name=p8 lab=vgp}
C {iopin.sym} -500 120 0 0 {name=p9 lab=VDD}
C {iopin.sym} -500 160 0 0 {name=p10 lab=VSS}

C {sc_switch_array.sym} 0 -200 0 0 {name=xarray}
C {lab_pin.sym} -80 -180 0 0 {name=l1 lab=phi1}
C {lab_pin.sym} -80 -160 0 0 {name=l2 lab=phi2}
C {lab_pin.sym} -80 -140 0 0 {name=l3 lab=sc_hold}
C {lab_pin.sym} -80 -120 0 0 {name=l4 lab=vsc}
C {lab_pin.sym} -80 -100 0 0 {name=l5 lab=VREF}
C {lab_pin.sym} -80 -80 0 0 {name=l6 lab=VSS}

C {servo_ota.sym} 0 100 0 0 {name=xota}
C {lab_pin.sym} -80 120 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} -80 140 0 0 {name=l8 lab=VSS}
C {lab_pin.sym} -80 160 0 0 {name=l9 lab=vsc}
C {lab_pin.sym} -80 180 0 0 {name=l10 lab=VREF}
C {lab_pin.sym} -80 200 0 0 {name=l11 lab=vota}
C {lab_pin.sym} -80 220 0 0 {name=l12 lab=vcz}
C {lab_pin.sym} -80 240 0 0 {name=l13 lab=vgp}
C {lab_pin.sym} -80 260 0 0 {name=l14 lab=phi1}
C {lab_pin.sym} -80 280 0 0 {name=l15 lab=phi2}
C {lab_pin.sym} -80 300 0 0 {name=l16 lab=sc_hold}
C {lab_pin.sym} -80 320 0 0 {name=l17 lab=fast_hv}
