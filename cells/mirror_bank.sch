v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gate buffer and filter, reference branch, two sourcing and two sinking copies, cascode bias} -400 -820 0 0 0.4 0.4 {}
C {iopin.sym} -700 -700 0 0 {name=p1 lab=VDD}
C {iopin.sym} -700 -660 0 0 {name=p2 lab=VSS}
C {ipin.sym} -700 -620 0 0 {name=p3 lab=vota}
C {iopin.sym} -700 -580 0 0 {name=p4 lab=vgp}
C {iopin.sym} -700 -540 0 0 {name=p5 lab=vgn}
C {iopin.sym} -700 -500 0 0 {name=p6 lab=iref}
C {iopin.sym} -700 -460 0 0 {name=p7 lab=ISRC1}
C {iopin.sym} -700 -420 0 0 {name=p8 lab=ISRC2}
C {iopin.sym} -700 -380 0 0 {name=p9 lab=ISNK1}
C {iopin.sym} -700 -340 0 0 {name=p10 lab=ISNK2}

C {sg13g2_pr/sg13_hv_pmos.sym} -400 -200 0 0 {name=MF l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -230 0 0 {name=l1 lab=vbuf}
C {lab_pin.sym} -420 -200 0 0 {name=l2 lab=vota}
C {lab_pin.sym} -380 -170 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} -380 -200 0 0 {name=l4 lab=vbuf}
T {gate buffer 20/2, weak inversion, keeps the gate capacitance off the Cc node} -340 -220 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} -400 -400 0 0 {name=MFB l=10u w=15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -430 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} -420 -400 0 0 {name=l6 lab=vgp}
C {lab_pin.sym} -380 -370 0 0 {name=l7 lab=vbuf}
C {lab_pin.sym} -380 -400 0 0 {name=l8 lab=VDD}
T {buffer bias, a 1 uA copy of the reference} -340 -420 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} -400 0 0 0 {name=RF w=0.5e-6 l=107e-6 model=rppd body=VDD spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 -30 0 0 {name=l9 lab=vbuf}
C {lab_pin.sym} -400 30 0 0 {name=l10 lab=vgp}
T {Rf 55 kOhm of rppd over an n-well on VDD, with the gates a ripple pole near 240 kHz; the OTA's own poles near 300 kHz share the ripple filtering} -360 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 -600 0 0 {name=MR[1:0] l=10u w=30u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 0 {name=l11 lab=VDD,r1}
C {lab_pin.sym} -20 -600 0 0 {name=l12 lab=vgp}
C {lab_pin.sym} 20 -570 0 0 {name=l13 lab=r1,r2}
C {lab_pin.sym} 20 -600 0 0 {name=l14 lab=VDD}
T {reference 30/20 in two segments, 600 um2 for 0.15% copy sigma at 0.2 V overdrive} 60 -620 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 -500 0 0 {name=MRC l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -530 0 0 {name=l15 lab=r2}
C {lab_pin.sym} -20 -500 0 0 {name=l16 lab=vcp}
C {lab_pin.sym} 20 -470 0 0 {name=l17 lab=iref}
C {lab_pin.sym} 20 -500 0 0 {name=l18 lab=VDD}
T {cascode 20/2, low Vdsat for the 0.6 V compliance} 60 -520 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=MS1[1:0] l=10u w=30u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l19 lab=VDD,s11}
C {lab_pin.sym} -20 -400 0 0 {name=l20 lab=vgp}
C {lab_pin.sym} 20 -370 0 0 {name=l21 lab=s11,s12}
C {lab_pin.sym} 20 -400 0 0 {name=l22 lab=VDD}
T {sourcing copy, matched to MR} 60 -420 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MS1C l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l23 lab=s12}
C {lab_pin.sym} -20 -300 0 0 {name=l24 lab=vcp}
C {lab_pin.sym} 20 -270 0 0 {name=l25 lab=ISRC1}
C {lab_pin.sym} 20 -300 0 0 {name=l26 lab=VDD}
T {matched to MRC} 60 -320 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MS2[1:0] l=10u w=30u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l27 lab=VDD,s21}
C {lab_pin.sym} -20 -200 0 0 {name=l28 lab=vgp}
C {lab_pin.sym} 20 -170 0 0 {name=l29 lab=s21,s22}
C {lab_pin.sym} 20 -200 0 0 {name=l30 lab=VDD}
T {sourcing copy, matched to MR} 60 -220 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=MS2C l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l31 lab=s22}
C {lab_pin.sym} -20 -100 0 0 {name=l32 lab=vcp}
C {lab_pin.sym} 20 -70 0 0 {name=l33 lab=ISRC2}
C {lab_pin.sym} 20 -100 0 0 {name=l34 lab=VDD}
T {matched to MRC} 60 -120 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MS3[1:0] l=10u w=30u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l35 lab=VDD,s31}
C {lab_pin.sym} -20 0 0 0 {name=l36 lab=vgp}
C {lab_pin.sym} 20 30 0 0 {name=l37 lab=s31,s32}
C {lab_pin.sym} 20 0 0 0 {name=l38 lab=VDD}
T {copy into the NMOS mirror, matched to MR} 60 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 100 0 0 {name=MS3C l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l39 lab=s32}
C {lab_pin.sym} -20 100 0 0 {name=l40 lab=vcp}
C {lab_pin.sym} 20 130 0 0 {name=l41 lab=vgn}
C {lab_pin.sym} 20 100 0 0 {name=l42 lab=VDD}
T {matched to MRC} 60 80 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 600 -600 0 0 {name=MNC l=2u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -630 0 0 {name=l43 lab=vgn}
C {lab_pin.sym} 580 -600 0 0 {name=l44 lab=vcn}
C {lab_pin.sym} 620 -570 0 0 {name=l45 lab=n0}
C {lab_pin.sym} 620 -600 0 0 {name=l46 lab=VSS}
T {input cascode 20/2, the mirror gates take its drain} 660 -620 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 600 -500 0 0 {name=MN[4:0] l=10u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -530 0 0 {name=l47 lab=n0,n[1:4]}
C {lab_pin.sym} 580 -500 0 0 {name=l48 lab=vgn}
C {lab_pin.sym} 620 -470 0 0 {name=l49 lab=n[1:4],VSS}
C {lab_pin.sym} 620 -500 0 0 {name=l50 lab=VSS}
T {NMOS mirror 20/50 in five segments, 1000 um2 for 0.17% copy sigma} 660 -520 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 600 -400 0 0 {name=MK1C l=2u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l51 lab=ISNK1}
C {lab_pin.sym} 580 -400 0 0 {name=l52 lab=vcn}
C {lab_pin.sym} 620 -370 0 0 {name=l53 lab=k10}
C {lab_pin.sym} 620 -400 0 0 {name=l54 lab=VSS}
T {matched to MNC} 660 -420 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 600 -300 0 0 {name=MK1[4:0] l=10u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l55 lab=k10,k1[1:4]}
C {lab_pin.sym} 580 -300 0 0 {name=l56 lab=vgn}
C {lab_pin.sym} 620 -270 0 0 {name=l57 lab=k1[1:4],VSS}
C {lab_pin.sym} 620 -300 0 0 {name=l58 lab=VSS}
T {sinking copy, matched to MN} 660 -320 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 600 -200 0 0 {name=MK2C l=2u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l59 lab=ISNK2}
C {lab_pin.sym} 580 -200 0 0 {name=l60 lab=vcn}
C {lab_pin.sym} 620 -170 0 0 {name=l61 lab=k20}
C {lab_pin.sym} 620 -200 0 0 {name=l62 lab=VSS}
T {matched to MNC} 660 -220 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 600 -100 0 0 {name=MK2[4:0] l=10u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l63 lab=k20,k2[1:4]}
C {lab_pin.sym} 580 -100 0 0 {name=l64 lab=vgn}
C {lab_pin.sym} 620 -70 0 0 {name=l65 lab=k2[1:4],VSS}
C {lab_pin.sym} 620 -100 0 0 {name=l66 lab=VSS}
T {sinking copy, matched to MN} 660 -120 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -600 0 0 {name=MBP2 l=10u w=3.75u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -630 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 1180 -600 0 0 {name=l68 lab=vgp}
C {lab_pin.sym} 1220 -570 0 0 {name=l69 lab=vcn}
C {lab_pin.sym} 1220 -600 0 0 {name=l70 lab=VDD}
T {quarter copy, 0.25 uA into the vcn diode} 1260 -620 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -500 0 0 {name=MBN2[1:0] l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -530 0 0 {name=l71 lab=vcn,b1}
C {lab_pin.sym} 1180 -500 0 0 {name=l72 lab=vcn}
C {lab_pin.sym} 1220 -470 0 0 {name=l73 lab=b1,VSS}
C {lab_pin.sym} 1220 -500 0 0 {name=l74 lab=VSS}
T {vcn diode 0.5/20, about 0.4 V across each NMOS mirror device} 1260 -520 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -400 0 0 {name=MBN[1:0] l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 0 {name=l75 lab=vcp,b2}
C {lab_pin.sym} 1180 -400 0 0 {name=l76 lab=vcn}
C {lab_pin.sym} 1220 -370 0 0 {name=l77 lab=b2,VSS}
C {lab_pin.sym} 1220 -400 0 0 {name=l78 lab=VSS}
T {copies the vcn branch, so vcp needs no cascoded current to start} 1260 -420 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -300 0 0 {name=MBP l=10u w=0.7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 1180 -300 0 0 {name=l80 lab=vcp}
C {lab_pin.sym} 1220 -270 0 0 {name=l81 lab=vcp}
C {lab_pin.sym} 1220 -300 0 0 {name=l82 lab=VDD}
T {vcp diode 0.7/10, about 0.35 V across each PMOS mirror device} 1260 -320 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 1200 -100 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1200 -130 0 0 {name=l83 lab=vgp}
C {lab_pin.sym} 1200 -70 0 0 {name=l84 lab=VDD}
T {vgp wiring, estimate} 1240 -120 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 1200 0 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l85 lab=vgn}
C {lab_pin.sym} 1200 30 0 0 {name=l86 lab=VSS}
T {vgn wiring, estimate} 1240 -20 0 0 0.2 0.2 {}
