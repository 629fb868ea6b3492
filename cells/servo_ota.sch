v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {servo OTA: PMOS pair folded into NMOS diodes, divided by five into a cascoded output, Rz and Cc to VDD} -400 -620 0 0 0.4 0.4 {}
C {iopin.sym} -600 -500 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -460 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -420 0 0 {name=p3 lab=vsc}
C {ipin.sym} -600 -380 0 0 {name=p4 lab=VREF}
C {opin.sym} -600 -340 0 0 {name=p5 lab=vota}
C {iopin.sym} -600 -300 0 0 {name=p6 lab=vcz}
C {ipin.sym} -600 -260 0 0 {name=p7 lab=vgp}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 -500 0 0 {name=MT l=10u w=30u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -530 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -500 0 0 {name=l2 lab=vgp}
C {lab_pin.sym} 20 -470 0 0 {name=l3 lab=vt}
C {lab_pin.sym} 20 -500 0 0 {name=l4 lab=VDD}
T {tail, 2 uA at twice the reference density} 60 -520 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} -200 -300 0 0 {name=M1[3:0] l=10u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -330 0 0 {name=l5 lab=vt,a1[1:3]}
C {lab_pin.sym} -220 -300 0 0 {name=l6 lab=vsc}
C {lab_pin.sym} -180 -270 0 0 {name=l7 lab=a1[1:3],f1}
C {lab_pin.sym} -180 -300 0 0 {name=l8 lab=vt}
T {input pair 12/40 in four segments: 0.4 V overdrive, 0.3 mV offset sigma} -140 -320 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 200 -300 0 0 {name=M2[3:0] l=10u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 0 {name=l9 lab=vt,a2[1:3]}
C {lab_pin.sym} 180 -300 0 0 {name=l10 lab=VREF}
C {lab_pin.sym} 220 -270 0 0 {name=l11 lab=a2[1:3],f2}
C {lab_pin.sym} 220 -300 0 0 {name=l12 lab=vt}
T {matched to M1} 260 -320 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} -200 -100 0 0 {name=MD1[4:0] l=10u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -130 0 0 {name=l13 lab=f1,d1[1:4]}
C {lab_pin.sym} -220 -100 0 0 {name=l14 lab=f1}
C {lab_pin.sym} -180 -70 0 0 {name=l15 lab=d1[1:4],VSS}
C {lab_pin.sym} -180 -100 0 0 {name=l16 lab=VSS}
T {fold diode 8/50, strong inversion keeps the output-side offset small} -140 -120 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 200 -100 0 0 {name=MD2[4:0] l=10u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 0 {name=l17 lab=f2,d2[1:4]}
C {lab_pin.sym} 180 -100 0 0 {name=l18 lab=f2}
C {lab_pin.sym} 220 -70 0 0 {name=l19 lab=d2[1:4],VSS}
C {lab_pin.sym} 220 -100 0 0 {name=l20 lab=VSS}
T {matched to MD1} 260 -120 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} -200 100 0 0 {name=MO1[4:0] l=10u w=1.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 70 0 0 {name=l21 lab=oc1,o1[1:4]}
C {lab_pin.sym} -220 100 0 0 {name=l22 lab=f1}
C {lab_pin.sym} -180 130 0 0 {name=l23 lab=o1[1:4],VSS}
C {lab_pin.sym} -180 100 0 0 {name=l24 lab=VSS}
T {a fifth of MD1, so Gm is gm/5 and the output swings 0.4 uA} -140 80 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 200 100 0 0 {name=MO2[4:0] l=10u w=1.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 0 {name=l25 lab=oc2,o2[1:4]}
C {lab_pin.sym} 180 100 0 0 {name=l26 lab=f2}
C {lab_pin.sym} 220 130 0 0 {name=l27 lab=o2[1:4],VSS}
C {lab_pin.sym} 220 100 0 0 {name=l28 lab=VSS}
T {matched to MO1} 260 80 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} -200 300 0 0 {name=MPA[3:0] l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 270 0 0 {name=l29 lab=VDD,pa[1:3]}
C {lab_pin.sym} -220 300 0 0 {name=l30 lab=pm}
C {lab_pin.sym} -180 330 0 0 {name=l31 lab=pa[1:3],pa4}
C {lab_pin.sym} -180 300 0 0 {name=l32 lab=VDD}
T {output mirror 2/40, 0.4 V overdrive at 0.2 uA} -140 280 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 200 300 0 0 {name=MPB[3:0] l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l33 lab=VDD,pb[1:3]}
C {lab_pin.sym} 180 300 0 0 {name=l34 lab=pm}
C {lab_pin.sym} 220 330 0 0 {name=l35 lab=pb[1:3],pb4}
C {lab_pin.sym} 220 300 0 0 {name=l36 lab=VDD}
T {matched to MPA} 260 280 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 600 -300 0 0 {name=RZ[7:0] w=0.5e-6 l=348e-6 model=rppd body=VDD spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -330 0 0 {name=l37 lab=vota,z[1:7]}
C {lab_pin.sym} 600 -270 0 0 {name=l38 lab=z[1:7],vcz}
T {Rz 1.43 MOhm of rppd, Rz*Cc = Ch/(f*C) = 20 us puts the zero on the node pole. Drawn over an n-well on VDD, so its substrate capacitance returns to VDD like Cc} 640 -320 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 600 -100 0 0 {name=CC model=cap_cmim w=96.6e-6 l=96.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -130 0 0 {name=l39 lab=vcz}
C {lab_pin.sym} 600 -70 0 0 {name=l40 lab=VDD}
T {Cc 14 pF, 23 kHz crossover at tt, returned to VDD like the gates} 640 -120 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 600 100 0 0 {name=C2 model=cap_cmim w=21.6e-6 l=21.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 70 0 0 {name=l41 lab=vota}
C {lab_pin.sym} 600 130 0 0 {name=l42 lab=VDD}
T {C2 0.7 pF, ripple pole with Rz near 160 kHz} 640 80 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 600 300 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 270 0 0 {name=l43 lab=vota}
C {lab_pin.sym} 600 330 0 0 {name=l44 lab=VSS}
T {vota wiring, estimate} 640 280 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} -200 500 0 0 {name=MOC1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 470 0 0 {name=l45 lab=vota}
C {lab_pin.sym} -220 500 0 0 {name=l46 lab=cn}
C {lab_pin.sym} -180 530 0 0 {name=l47 lab=oc1}
C {lab_pin.sym} -180 500 0 0 {name=l48 lab=VSS}
T {output cascode 2/2, holds MO1 at 0.45 V} -140 480 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 200 500 0 0 {name=MOC2 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 470 0 0 {name=l49 lab=pm}
C {lab_pin.sym} 180 500 0 0 {name=l50 lab=cn}
C {lab_pin.sym} 220 530 0 0 {name=l51 lab=oc2}
C {lab_pin.sym} 220 500 0 0 {name=l52 lab=VSS}
T {matched to MOC1} 260 480 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} -200 700 0 0 {name=MPCA l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 670 0 0 {name=l53 lab=pa4}
C {lab_pin.sym} -220 700 0 0 {name=l54 lab=vcpo}
C {lab_pin.sym} -180 730 0 0 {name=l55 lab=pm}
C {lab_pin.sym} -180 700 0 0 {name=l56 lab=VDD}
T {mirror input cascode 2/2, the mirror gates take its drain} -140 680 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 200 700 0 0 {name=MPCB l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 670 0 0 {name=l57 lab=pb4}
C {lab_pin.sym} 180 700 0 0 {name=l58 lab=vcpo}
C {lab_pin.sym} 220 730 0 0 {name=l59 lab=vota}
C {lab_pin.sym} 220 700 0 0 {name=l60 lab=VDD}
T {output cascode, matched to MPCA} 260 680 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -500 0 0 {name=MBC l=10u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -530 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 1080 -500 0 0 {name=l62 lab=vgp}
C {lab_pin.sym} 1120 -470 0 0 {name=l63 lab=cn}
C {lab_pin.sym} 1120 -500 0 0 {name=l64 lab=VDD}
T {cascode bias, a 0.2 uA copy} 1160 -520 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -300 0 0 {name=MNB[2:0] l=9u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -330 0 0 {name=l65 lab=cn,nb[1:2]}
C {lab_pin.sym} 1080 -300 0 0 {name=l66 lab=cn}
C {lab_pin.sym} 1120 -270 0 0 {name=l67 lab=nb[1:2],VSS}
C {lab_pin.sym} 1120 -300 0 0 {name=l68 lab=VSS}
T {cn diode 0.5/27, 0.5 V overdrive puts cn near 1.1 V} 1160 -320 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -100 0 0 {name=MNC2[2:0] l=9u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 0 {name=l69 lab=vcpo,nc[1:2]}
C {lab_pin.sym} 1080 -100 0 0 {name=l70 lab=cn}
C {lab_pin.sym} 1120 -70 0 0 {name=l71 lab=nc[1:2],VSS}
C {lab_pin.sym} 1120 -100 0 0 {name=l72 lab=VSS}
T {copy of the cn diode, 0.2 uA into the vcpo diode} 1160 -120 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1100 100 0 0 {name=MPD[2:0] l=7.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 70 0 0 {name=l73 lab=VDD,pd[1:2]}
C {lab_pin.sym} 1080 100 0 0 {name=l74 lab=vcpo}
C {lab_pin.sym} 1120 130 0 0 {name=l75 lab=pd[1:2],vcpo}
C {lab_pin.sym} 1120 100 0 0 {name=l76 lab=VDD}
T {vcpo diode 0.5/22, about 0.55 V across the output mirror} 1160 80 0 0 0.2 0.2 {}
