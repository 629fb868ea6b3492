v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {servo OTA: PMOS pair folded into NMOS cascodes, cascoded PMOS mirror loads, output divided by six, switched-capacitor Rz} -400 -820 0 0 0.4 0.4 {}
C {iopin.sym} -800 -700 0 0 {name=p1 lab=VDD}
C {iopin.sym} -800 -660 0 0 {name=p2 lab=VSS}
C {ipin.sym} -800 -620 0 0 {name=p3 lab=vsc}
C {ipin.sym} -800 -580 0 0 {name=p4 lab=VREF}
C {opin.sym} -800 -540 0 0 {name=p5 lab=vota}
C {iopin.sym} -800 -500 0 0 {name=p6 lab=vcz}
C {ipin.sym} -800 -460 0 0 {name=p7 lab=vgp}
C {ipin.sym} -800 -420 0 0 {name=p8 lab=phi1}
C {ipin.sym} -800 -380 0 0 {name=p9 lab=phi2}
C {ipin.sym} -800 -340 0 0 {name=p10 lab=sc_hold}
C {ipin.sym} -800 -300 0 0 {name=p11 lab=fast_hv}

T {tail and input pair} -400 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -600 0 0 {name=MT[1:0] l=10u w=30u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -630 0 0 {name=l1 lab=VDD,t1}
C {lab_pin.sym} -420 -600 0 0 {name=l2 lab=vgp}
C {lab_pin.sym} -380 -570 0 0 {name=l3 lab=t1,vt}
C {lab_pin.sym} -380 -600 0 0 {name=l4 lab=VDD}
T {tail 30/20, 1 uA at the reference density} -340 -620 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} -400 -450 0 0 {name=M1[3:0] l=10u w=60u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -480 0 0 {name=l5 lab=vt,a1[1:3]}
C {lab_pin.sym} -420 -450 0 0 {name=l6 lab=vsc}
C {lab_pin.sym} -380 -420 0 0 {name=l7 lab=a1[1:3],f1}
C {lab_pin.sym} -380 -450 0 0 {name=l8 lab=vt}
T {input pair 60/40 in four segments, 0.15 V overdrive at 0.5 uA, 0.09 mV offset sigma each} -340 -470 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} -400 -300 0 0 {name=M2[3:0] l=10u w=60u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -330 0 0 {name=l9 lab=vt,a2[1:3]}
C {lab_pin.sym} -420 -300 0 0 {name=l10 lab=VREF}
C {lab_pin.sym} -380 -270 0 0 {name=l11 lab=a2[1:3],f2}
C {lab_pin.sym} -380 -300 0 0 {name=l12 lab=vt}
T {matched to M1} -340 -320 0 0 0.2 0.2 {}

T {folding sinks and their bias} -400 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 -100 0 0 {name=MS1[11:0] l=10u w=4.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -130 0 0 {name=l13 lab=f1,s1[1:11]}
C {lab_pin.sym} -420 -100 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} -380 -70 0 0 {name=l15 lab=s1[1:11],VSS}
C {lab_pin.sym} -380 -100 0 0 {name=l16 lab=VSS}
T {sink 4.8/120 in twelve segments, 0.54 uA at 0.6 V overdrive; the largest offset term, so long and low in gm against the pair} -340 -120 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} -400 50 0 0 {name=MS2[11:0] l=10u w=4.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 20 0 0 {name=l17 lab=f2,s2[1:11]}
C {lab_pin.sym} -420 50 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} -380 80 0 0 {name=l19 lab=s2[1:11],VSS}
C {lab_pin.sym} -380 50 0 0 {name=l20 lab=VSS}
T {matched to MS1} -340 30 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} -400 200 0 0 {name=MSB[11:0] l=10u w=4.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 170 0 0 {name=l21 lab=vbn,sb[1:11]}
C {lab_pin.sym} -420 200 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} -380 230 0 0 {name=l23 lab=sb[1:11],VSS}
C {lab_pin.sym} -380 200 0 0 {name=l24 lab=VSS}
T {sink diode, one to one so that vbn charges at the full sink current after release} -340 180 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} -400 350 0 0 {name=MSBP[1:0] l=10u w=16.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 320 0 0 {name=l25 lab=VDD,sp1}
C {lab_pin.sym} -420 350 0 0 {name=l26 lab=vgp}
C {lab_pin.sym} -380 380 0 0 {name=l27 lab=sp1,vbn}
C {lab_pin.sym} -380 350 0 0 {name=l28 lab=VDD}
T {0.54 uA, 40 nA above half the tail, which is the current of each folded branch} -340 330 0 0 0.2 0.2 {}

T {folded cascodes and PMOS mirror diodes} 300 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -600 0 0 {name=MC1 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -630 0 0 {name=l29 lab=m1}
C {lab_pin.sym} 280 -600 0 0 {name=l30 lab=vcn}
C {lab_pin.sym} 320 -570 0 0 {name=l31 lab=f1}
C {lab_pin.sym} 320 -600 0 0 {name=l32 lab=VSS}
T {folded cascode 1/2 at 40 nA} 360 -620 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 300 -450 0 0 {name=MC2 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -480 0 0 {name=l33 lab=m2}
C {lab_pin.sym} 280 -450 0 0 {name=l34 lab=vcn}
C {lab_pin.sym} 320 -420 0 0 {name=l35 lab=f2}
C {lab_pin.sym} 320 -450 0 0 {name=l36 lab=VSS}
T {matched to MC1} 360 -470 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 300 -300 0 0 {name=MD1 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 280 -300 0 0 {name=l38 lab=m1}
C {lab_pin.sym} 320 -270 0 0 {name=l39 lab=d1}
C {lab_pin.sym} 320 -300 0 0 {name=l40 lab=VDD}
T {mirror diode, the unit of the output copy; small, so that its node stays fast under the copy} 360 -320 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 300 -200 0 0 {name=MDC1 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l41 lab=d1}
C {lab_pin.sym} 280 -200 0 0 {name=l42 lab=vcp}
C {lab_pin.sym} 320 -170 0 0 {name=l43 lab=m1}
C {lab_pin.sym} 320 -200 0 0 {name=l44 lab=VDD}
T {cascode, the mirror gates take its drain} 360 -220 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 300 -100 0 0 {name=MD2 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 280 -100 0 0 {name=l46 lab=m2}
C {lab_pin.sym} 320 -70 0 0 {name=l47 lab=d2}
C {lab_pin.sym} 320 -100 0 0 {name=l48 lab=VDD}
T {matched to MD1} 360 -120 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MDC2 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l49 lab=d2}
C {lab_pin.sym} 280 0 0 0 {name=l50 lab=vcp}
C {lab_pin.sym} 320 30 0 0 {name=l51 lab=m2}
C {lab_pin.sym} 320 0 0 0 {name=l52 lab=VDD}
T {matched to MDC1} 360 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 300 100 0 0 {name=MPX l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 280 100 0 0 {name=l54 lab=m2}
C {lab_pin.sym} 320 130 0 0 {name=l55 lab=x1}
C {lab_pin.sym} 320 100 0 0 {name=l56 lab=VDD}
T {one-to-one copy of MD2 into the NMOS diode} 360 80 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 300 200 0 0 {name=MPXC l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l57 lab=x1}
C {lab_pin.sym} 280 200 0 0 {name=l58 lab=vcp}
C {lab_pin.sym} 320 230 0 0 {name=l59 lab=n1}
C {lab_pin.sym} 320 200 0 0 {name=l60 lab=VDD}
T {matched to MDC1} 360 180 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 300 300 0 0 {name=MDN[1:0] l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l61 lab=dn,dn1}
C {lab_pin.sym} 280 300 0 0 {name=l62 lab=n1}
C {lab_pin.sym} 320 330 0 0 {name=l63 lab=dn1,VSS}
C {lab_pin.sym} 320 300 0 0 {name=l64 lab=VSS}
T {NMOS mirror diode 0.5/20 in two segments, the unit of the sinking copy} 360 280 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 300 400 0 0 {name=MDNC l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l65 lab=n1}
C {lab_pin.sym} 280 400 0 0 {name=l66 lab=vcn}
C {lab_pin.sym} 320 430 0 0 {name=l67 lab=dn}
C {lab_pin.sym} 320 400 0 0 {name=l68 lab=VSS}
T {cascode, the mirror gates take its drain} 360 380 0 0 0.2 0.2 {}

T {output, each copy six units in series, so Gm is a sixth of the pair's gm} 1100 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -600 0 0 {name=MOP[5:0] l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -630 0 0 {name=l69 lab=VDD,op[1:5]}
C {lab_pin.sym} 1080 -600 0 0 {name=l70 lab=m1}
C {lab_pin.sym} 1120 -570 0 0 {name=l71 lab=op[1:5],op}
C {lab_pin.sym} 1120 -600 0 0 {name=l72 lab=VDD}
T {sourcing copy, six MD1 units in series} 1160 -620 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -500 0 0 {name=MOPC l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -530 0 0 {name=l73 lab=op}
C {lab_pin.sym} 1080 -500 0 0 {name=l74 lab=vcp}
C {lab_pin.sym} 1120 -470 0 0 {name=l75 lab=vota}
C {lab_pin.sym} 1120 -500 0 0 {name=l76 lab=VDD}
T {matched to MDC1} 1160 -520 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -400 0 0 {name=MONC l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -430 0 0 {name=l77 lab=vota}
C {lab_pin.sym} 1080 -400 0 0 {name=l78 lab=vcn}
C {lab_pin.sym} 1120 -370 0 0 {name=l79 lab=ono}
C {lab_pin.sym} 1120 -400 0 0 {name=l80 lab=VSS}
T {matched to MDNC} 1160 -420 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -300 0 0 {name=MON[11:0] l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -330 0 0 {name=l81 lab=ono,no[1:11]}
C {lab_pin.sym} 1080 -300 0 0 {name=l82 lab=n1}
C {lab_pin.sym} 1120 -270 0 0 {name=l83 lab=no[1:11],VSS}
C {lab_pin.sym} 1120 -300 0 0 {name=l84 lab=VSS}
T {sinking copy, six MDN units in series} 1160 -320 0 0 0.2 0.2 {}

T {cascode biases} 1100 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -100 0 0 {name=MBCP[1:0] l=10u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 0 {name=l85 lab=VDD,bc1}
C {lab_pin.sym} 1080 -100 0 0 {name=l86 lab=vgp}
C {lab_pin.sym} 1120 -70 0 0 {name=l87 lab=bc1,vcn}
C {lab_pin.sym} 1120 -100 0 0 {name=l88 lab=VDD}
T {50 nA copy of the reference} 1160 -120 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1100 0 0 0 {name=MBNT l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l89 lab=vcn}
C {lab_pin.sym} 1080 0 0 0 {name=l90 lab=vcn}
C {lab_pin.sym} 1120 30 0 0 {name=l91 lab=bn}
C {lab_pin.sym} 1120 0 0 0 {name=l92 lab=VSS}
T {replica of MC1 at a similar density} 1160 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1100 100 0 0 {name=MBN l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 70 0 0 {name=l93 lab=bn}
C {lab_pin.sym} 1080 100 0 0 {name=l94 lab=bn}
C {lab_pin.sym} 1120 130 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 1120 100 0 0 {name=l96 lab=VSS}
T {0.5/10 diode under it holds the folding nodes near 0.75 V, above the sink saturation} 1160 80 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1100 200 0 0 {name=MBNC l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 170 0 0 {name=l97 lab=vcp}
C {lab_pin.sym} 1080 200 0 0 {name=l98 lab=bn}
C {lab_pin.sym} 1120 230 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 1120 200 0 0 {name=l100 lab=VSS}
T {copy of MBN into the vcp diode} 1160 180 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1100 300 0 0 {name=MBP[2:0] l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 270 0 0 {name=l101 lab=VDD,bp[1:2]}
C {lab_pin.sym} 1080 300 0 0 {name=l102 lab=vcp}
C {lab_pin.sym} 1120 330 0 0 {name=l103 lab=bp[1:2],vcp}
C {lab_pin.sym} 1120 300 0 0 {name=l104 lab=VDD}
T {vcp diode 0.5/30, about 1.1 V below VDD} 1160 280 0 0 0.2 0.2 {}

T {integrator: switched-capacitor Rz, Cc and C2, all of the cap_cmim unit of the switched array} 1900 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 -600 0 0 {name=MSZ1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -630 0 0 {name=l105 lab=vota}
C {lab_pin.sym} 1880 -600 0 0 {name=l106 lab=phi1}
C {lab_pin.sym} 1920 -570 0 0 {name=l107 lab=cz}
C {lab_pin.sym} 1920 -600 0 0 {name=l108 lab=VSS}
T {Cz onto vota in phi1} 1960 -620 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1900 -500 0 0 {name=MSZ2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -530 0 0 {name=l109 lab=cz}
C {lab_pin.sym} 1880 -500 0 0 {name=l110 lab=phi2}
C {lab_pin.sym} 1920 -470 0 0 {name=l111 lab=vcz}
C {lab_pin.sym} 1920 -500 0 0 {name=l112 lab=VSS}
T {Cz onto vcz in phi2} 1960 -520 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 1900 -380 0 0 {name=CZ model=cap_cmim w=12.8e-6 l=12.8e-6 m=3 spiceprefix=X}
C {lab_pin.sym} 1900 -410 0 0 {name=l113 lab=cz}
C {lab_pin.sym} 1900 -350 0 0 {name=l114 lab=VDD}
T {Cz three units, Rz = 1/(f*Cz) = 1.35 MOhm; Rz*Cc = Cc/(f*Cz) equals Ch/(f*C) as 60/3 = 160/8} 1940 -400 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 1900 -280 0 0 {name=CC model=cap_cmim w=12.8e-6 l=12.8e-6 m=60 spiceprefix=X}
C {lab_pin.sym} 1900 -310 0 0 {name=l115 lab=vcz}
C {lab_pin.sym} 1900 -250 0 0 {name=l116 lab=VDD}
T {Cc sixty units, 14.8 pF, 24 kHz crossover at tt; returned to VDD like the gates} 1940 -300 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 1900 -180 0 0 {name=C2 model=cap_cmim w=12.8e-6 l=12.8e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1900 -210 0 0 {name=l117 lab=vota}
C {lab_pin.sym} 1900 -150 0 0 {name=l118 lab=VDD}
T {C2 four units, 1 pF: the clock-ripple pole with Cz near 120 kHz, and a VDD return 35 times the wiring to VSS at vota} 1940 -200 0 0 0.2 0.2 {}
