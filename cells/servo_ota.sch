v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {servo OTA: PMOS pair folded into NMOS cascodes, cascoded PMOS mirror loads, output divided by six, switched-capacitor Rz, two gears and a bias start-up} -400 -820 0 0 0.4 0.4 {}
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

C {sg13g2_pr/sg13_hv_pmos.sym} 300 -300 0 0 {name=MD1[2:0] l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 0 {name=l1001 lab=VDD}
C {lab_pin.sym} 280 -300 0 0 {name=l1002 lab=m1}
C {lab_pin.sym} 320 -270 0 0 {name=l1003 lab=d1}
C {lab_pin.sym} 320 -300 0 0 {name=l1004 lab=VDD}
T {mirror diode, three 0.5/10 units in parallel; the copy is one string of two, so the ratio of six holds at any inversion level} 360 -320 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 300 -200 0 0 {name=MDC1[2:0] l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l1005 lab=d1}
C {lab_pin.sym} 280 -200 0 0 {name=l1006 lab=vcp}
C {lab_pin.sym} 320 -170 0 0 {name=l1007 lab=m1}
C {lab_pin.sym} 320 -200 0 0 {name=l1008 lab=VDD}
T {cascode, three units to run at the density of the copy's cascode, so d1 and op sit alike in both gears} 360 -220 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 300 -100 0 0 {name=MD2[2:0] l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l1009 lab=VDD}
C {lab_pin.sym} 280 -100 0 0 {name=l1010 lab=m2}
C {lab_pin.sym} 320 -70 0 0 {name=l1011 lab=d2}
C {lab_pin.sym} 320 -100 0 0 {name=l1012 lab=VDD}
T {matched to MD1} 360 -120 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MDC2[2:0] l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l1013 lab=d2}
C {lab_pin.sym} 280 0 0 0 {name=l1014 lab=vcp}
C {lab_pin.sym} 320 30 0 0 {name=l1015 lab=m2}
C {lab_pin.sym} 320 0 0 0 {name=l1016 lab=VDD}
T {matched to MDC1} 360 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 300 100 0 0 {name=MPX[2:0] l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l1017 lab=VDD}
C {lab_pin.sym} 280 100 0 0 {name=l1018 lab=m2}
C {lab_pin.sym} 320 130 0 0 {name=l1019 lab=x1}
C {lab_pin.sym} 320 100 0 0 {name=l1020 lab=VDD}
T {one-to-one copy of MD2 into the NMOS diode} 360 80 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 300 200 0 0 {name=MPXC[2:0] l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l1021 lab=x1}
C {lab_pin.sym} 280 200 0 0 {name=l1022 lab=vcp}
C {lab_pin.sym} 320 230 0 0 {name=l1023 lab=n1}
C {lab_pin.sym} 320 200 0 0 {name=l1024 lab=VDD}
T {matched to MDC1} 360 180 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 300 300 0 0 {name=MDN[5:0] l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l1025 lab=dn,dnm[1],dn,dnm[2],dn,dnm[3]}
C {lab_pin.sym} 280 300 0 0 {name=l1026 lab=n1}
C {lab_pin.sym} 320 330 0 0 {name=l1027 lab=dnm[1],VSS,dnm[2],VSS,dnm[3],VSS}
C {lab_pin.sym} 320 300 0 0 {name=l1028 lab=VSS}
T {NMOS mirror diode, three strings of two 0.5/10 units; strings of two against the copy's four keep the fast gear's offset within 0.3 mV of the normal gear's} 360 280 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 300 400 0 0 {name=MDNC l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l65 lab=n1}
C {lab_pin.sym} 280 400 0 0 {name=l66 lab=vcn}
C {lab_pin.sym} 320 430 0 0 {name=l67 lab=dn}
C {lab_pin.sym} 320 400 0 0 {name=l68 lab=VSS}
T {cascode, the mirror gates take its drain} 360 380 0 0 0.2 0.2 {}

T {output at a sixth of each folded branch, so Gm is a sixth of the pair's gm} 1100 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -600 0 0 {name=MOP[1:0] l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -630 0 0 {name=l1029 lab=VDD,op1}
C {lab_pin.sym} 1080 -600 0 0 {name=l1030 lab=m1}
C {lab_pin.sym} 1120 -570 0 0 {name=l1031 lab=op1,op}
C {lab_pin.sym} 1120 -600 0 0 {name=l1032 lab=VDD}
T {sourcing copy, one string of two MD1 units} 1160 -620 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -500 0 0 {name=MOPC[1:0] l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -530 0 0 {name=l1033 lab=op,opc1}
C {lab_pin.sym} 1080 -500 0 0 {name=l1034 lab=vcp}
C {lab_pin.sym} 1120 -470 0 0 {name=l1035 lab=opc1,vota}
C {lab_pin.sym} 1120 -500 0 0 {name=l1036 lab=VDD}
T {two MDC1 units in series, at the density of MDC1} 1160 -520 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -400 0 0 {name=MONC[5:0] l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -430 0 0 {name=l1037 lab=vota,onc[1:5]}
C {lab_pin.sym} 1080 -400 0 0 {name=l1038 lab=vcn}
C {lab_pin.sym} 1120 -370 0 0 {name=l1039 lab=onc[1:5],ono}
C {lab_pin.sym} 1120 -400 0 0 {name=l1040 lab=VSS}
T {six MDNC units in series, at the density of MDNC} 1160 -420 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -300 0 0 {name=MON[3:0] l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -330 0 0 {name=l1041 lab=ono,no[1:3]}
C {lab_pin.sym} 1080 -300 0 0 {name=l1042 lab=n1}
C {lab_pin.sym} 1120 -270 0 0 {name=l1043 lab=no[1:3],VSS}
C {lab_pin.sym} 1120 -300 0 0 {name=l1044 lab=VSS}
T {sinking copy, one string of four MDN units} 1160 -320 0 0 0.2 0.2 {}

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

T {fast gear: extra folding sinks, switched at their sources so that their charge goes equally into both halves} 2700 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 -600 0 0 {name=MSF1[10:0] l=10u w=2.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -630 0 0 {name=l1045 lab=f1,sf1[1:10]}
C {lab_pin.sym} 2680 -600 0 0 {name=l1046 lab=vbn}
C {lab_pin.sym} 2720 -570 0 0 {name=l1047 lab=sf1[1:10],sfs1}
C {lab_pin.sym} 2720 -600 0 0 {name=l1048 lab=VSS}
T {2.4/110 in eleven segments, 0.30 of the tail beside the 0.54 of MS1, so 0.84 while fast_hv is high} 2760 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 -450 0 0 {name=MSW1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -480 0 0 {name=l1049 lab=sfs1}
C {lab_pin.sym} 2680 -450 0 0 {name=l1050 lab=fast_hv}
C {lab_pin.sym} 2720 -420 0 0 {name=l1051 lab=VSS}
C {lab_pin.sym} 2720 -450 0 0 {name=l1052 lab=VSS}
T {gear switch} 2760 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 -300 0 0 {name=MSF2[10:0] l=10u w=2.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -330 0 0 {name=l1053 lab=f2,sf2[1:10]}
C {lab_pin.sym} 2680 -300 0 0 {name=l1054 lab=vbn}
C {lab_pin.sym} 2720 -270 0 0 {name=l1055 lab=sf2[1:10],sfs2}
C {lab_pin.sym} 2720 -300 0 0 {name=l1056 lab=VSS}
T {matched to MSF1} 2760 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 -150 0 0 {name=MSW2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -180 0 0 {name=l1057 lab=sfs2}
C {lab_pin.sym} 2680 -150 0 0 {name=l1058 lab=fast_hv}
C {lab_pin.sym} 2720 -120 0 0 {name=l1059 lab=VSS}
C {lab_pin.sym} 2720 -150 0 0 {name=l1060 lab=VSS}
T {matched to MSW1} 2760 -170 0 0 0.2 0.2 {}
T {bias start-up: while sc_hold is high each bias node is charged thirty times faster from vgp at its own density, and vbn ten times through the whole fast gear} 3600 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 -600 0 0 {name=MHP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -630 0 0 {name=l1063 lab=VDD}
C {lab_pin.sym} 3580 -600 0 0 {name=l1064 lab=sc_hold}
C {lab_pin.sym} 3620 -570 0 0 {name=l1065 lab=sc_hold_n}
C {lab_pin.sym} 3620 -600 0 0 {name=l1066 lab=VDD}
T {inverter for the PMOS switch of vcp} 3660 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 -500 0 0 {name=MHN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -530 0 0 {name=l1067 lab=sc_hold_n}
C {lab_pin.sym} 3580 -500 0 0 {name=l1068 lab=sc_hold}
C {lab_pin.sym} 3620 -470 0 0 {name=l1069 lab=VSS}
C {lab_pin.sym} 3620 -500 0 0 {name=l1070 lab=VSS}
T {inverter} 3660 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 -400 0 0 {name=MTB l=2u w=90u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -430 0 0 {name=l1071 lab=VDD}
C {lab_pin.sym} 3580 -400 0 0 {name=l1072 lab=vgp}
C {lab_pin.sym} 3620 -370 0 0 {name=l1073 lab=tb}
C {lab_pin.sym} 3620 -400 0 0 {name=l1074 lab=VDD}
T {tail boost, thirty tails; short, so that vgp barely sees it} 3660 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 -300 0 0 {name=MTBS l=0.45u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -330 0 0 {name=l1075 lab=vt}
C {lab_pin.sym} 3580 -300 0 0 {name=l1076 lab=sc_hold}
C {lab_pin.sym} 3620 -270 0 0 {name=l1077 lab=tb}
C {lab_pin.sym} 3620 -300 0 0 {name=l1078 lab=VSS}
T {joins the boost to vt; wide for the 30 uA} 3660 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 -200 0 0 {name=MTDS l=0.45u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -230 0 0 {name=l1079 lab=vt}
C {lab_pin.sym} 3580 -200 0 0 {name=l1080 lab=sc_hold}
C {lab_pin.sym} 3620 -170 0 0 {name=l1081 lab=tds}
C {lab_pin.sym} 3620 -200 0 0 {name=l1082 lab=VSS}
T {switch at the dump's source, so that the dump's channel charge stays off vt when it opens} 3660 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 -100 0 0 {name=MTD l=2u w=180u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -130 0 0 {name=l1083 lab=tds}
C {lab_pin.sym} 3580 -100 0 0 {name=l1084 lab=VREF}
C {lab_pin.sym} 3620 -70 0 0 {name=l1085 lab=VSS}
C {lab_pin.sym} 3620 -100 0 0 {name=l1086 lab=tds}
T {dump for the tail boost at the pair's density (sixty pair halves), so vt sits where the pair puts it; its own well} 3660 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 50 0 0 {name=MSBPH l=2u w=48.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 20 0 0 {name=l1087 lab=VDD}
C {lab_pin.sym} 3580 50 0 0 {name=l1088 lab=vgp}
C {lab_pin.sym} 3620 80 0 0 {name=l1089 lab=sbh}
C {lab_pin.sym} 3620 50 0 0 {name=l1090 lab=VDD}
T {thirty MSBP while sc_hold is high, on top of the matched boost below, so vbn leads the tail instead of lagging it} 3660 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 150 0 0 {name=MSBPHS l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 120 0 0 {name=l1091 lab=vbn}
C {lab_pin.sym} 3580 150 0 0 {name=l1092 lab=sc_hold}
C {lab_pin.sym} 3620 180 0 0 {name=l1093 lab=sbh}
C {lab_pin.sym} 3620 150 0 0 {name=l1094 lab=VSS}
T {switch} 3660 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 250 0 0 {name=MSBPB l=2u w=16.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 220 0 0 {name=l1095 lab=VDD}
C {lab_pin.sym} 3580 250 0 0 {name=l1096 lab=vgp}
C {lab_pin.sym} 3620 280 0 0 {name=l1097 lab=sbb}
C {lab_pin.sym} 3620 250 0 0 {name=l1098 lab=VDD}
T {ten MSBP for the whole fast gear, because vgp still moves after the preset while the sinks' gates alone take 7 us; 7 uA while fast_hv is high} 3660 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 350 0 0 {name=MSBB l=10u w=4.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 320 0 0 {name=l1099 lab=sbb}
C {lab_pin.sym} 3580 350 0 0 {name=l1100 lab=sbb}
C {lab_pin.sym} 3620 380 0 0 {name=l1101 lab=sbs}
C {lab_pin.sym} 3620 350 0 0 {name=l1102 lab=VSS}
T {ten MSB in one device, at the density of MSB within 40 mV over the corners} 3660 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 450 0 0 {name=MSBBS l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 420 0 0 {name=l1103 lab=sbs}
C {lab_pin.sym} 3580 450 0 0 {name=l1104 lab=fast_hv}
C {lab_pin.sym} 3620 480 0 0 {name=l1105 lab=VSS}
C {lab_pin.sym} 3620 450 0 0 {name=l1106 lab=VSS}
T {switch at the diode's source} 3660 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 550 0 0 {name=MSBJ l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 520 0 0 {name=l1107 lab=vbn}
C {lab_pin.sym} 3580 550 0 0 {name=l1108 lab=fast_hv}
C {lab_pin.sym} 3620 580 0 0 {name=l1109 lab=sbb}
C {lab_pin.sym} 3620 550 0 0 {name=l1110 lab=VSS}
T {joins the boost to vbn; the boost branch stays apart when open, so its channel charge stays off vbn} 3660 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4400 -600 0 0 {name=MBCPB l=2u w=4.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 -630 0 0 {name=l1111 lab=VDD}
C {lab_pin.sym} 4380 -600 0 0 {name=l1112 lab=vgp}
C {lab_pin.sym} 4420 -570 0 0 {name=l1113 lab=cb}
C {lab_pin.sym} 4420 -600 0 0 {name=l1114 lab=VDD}
T {thirty MBCP} 4460 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4400 -500 0 0 {name=MBNTB l=2u w=30u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 -530 0 0 {name=l1115 lab=cb}
C {lab_pin.sym} 4380 -500 0 0 {name=l1116 lab=cb}
C {lab_pin.sym} 4420 -470 0 0 {name=l1117 lab=bnb}
C {lab_pin.sym} 4420 -500 0 0 {name=l1118 lab=VSS}
T {thirty MBNT} 4460 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4400 -400 0 0 {name=MBNB l=10u w=15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 -430 0 0 {name=l1119 lab=bnb}
C {lab_pin.sym} 4380 -400 0 0 {name=l1120 lab=bnb}
C {lab_pin.sym} 4420 -370 0 0 {name=l1121 lab=bns}
C {lab_pin.sym} 4420 -400 0 0 {name=l1122 lab=VSS}
T {thirty MBN} 4460 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4400 -300 0 0 {name=MBNBS l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 -330 0 0 {name=l1123 lab=bns}
C {lab_pin.sym} 4380 -300 0 0 {name=l1124 lab=sc_hold}
C {lab_pin.sym} 4420 -270 0 0 {name=l1125 lab=VSS}
C {lab_pin.sym} 4420 -300 0 0 {name=l1126 lab=VSS}
T {switch} 4460 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4400 -200 0 0 {name=MBCJ l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 -230 0 0 {name=l1127 lab=vcn}
C {lab_pin.sym} 4380 -200 0 0 {name=l1128 lab=sc_hold}
C {lab_pin.sym} 4420 -170 0 0 {name=l1129 lab=cb}
C {lab_pin.sym} 4420 -200 0 0 {name=l1130 lab=VSS}
T {joins the boost to vcn; small, since its charge lands on 0.1 pF} 4460 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4400 -100 0 0 {name=MBNCB l=10u w=15u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 -130 0 0 {name=l1131 lab=pbd}
C {lab_pin.sym} 4380 -100 0 0 {name=l1132 lab=bnb}
C {lab_pin.sym} 4420 -70 0 0 {name=l1133 lab=ncs}
C {lab_pin.sym} 4420 -100 0 0 {name=l1134 lab=VSS}
T {thirty MBNC, from the boost's own bn} 4460 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4400 0 0 0 {name=MBNCBS l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 -30 0 0 {name=l1135 lab=ncs}
C {lab_pin.sym} 4380 0 0 0 {name=l1136 lab=sc_hold}
C {lab_pin.sym} 4420 30 0 0 {name=l1137 lab=VSS}
C {lab_pin.sym} 4420 0 0 0 {name=l1138 lab=VSS}
T {switch} 4460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4400 100 0 0 {name=MBPB l=10u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 70 0 0 {name=l1139 lab=VDD}
C {lab_pin.sym} 4380 100 0 0 {name=l1140 lab=pbd}
C {lab_pin.sym} 4420 130 0 0 {name=l1141 lab=pbd}
C {lab_pin.sym} 4420 100 0 0 {name=l1142 lab=VDD}
T {thirty MBP, sized within 20 mV of vcp over the corners} 4460 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4400 200 0 0 {name=MBPJ l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 170 0 0 {name=l1143 lab=pbd}
C {lab_pin.sym} 4380 200 0 0 {name=l1144 lab=sc_hold_n}
C {lab_pin.sym} 4420 230 0 0 {name=l1145 lab=vcp}
C {lab_pin.sym} 4420 200 0 0 {name=l1146 lab=VDD}
T {joins the boost to vcp} 4460 180 0 0 0.2 0.2 {}
T {rail clamps of the boost nodes while the boosts are off, so that no node of the OTA is left to leakage} 5200 -720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5200 -600 0 0 {name=MTBC l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5220 -630 0 0 {name=l2001 lab=VDD}
C {lab_pin.sym} 5180 -600 0 0 {name=l2002 lab=sc_hold}
C {lab_pin.sym} 5220 -570 0 0 {name=l2003 lab=tb}
C {lab_pin.sym} 5220 -600 0 0 {name=l2004 lab=VDD}
T {holds tb at VDD, so MTB carries nothing} 5260 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5200 -500 0 0 {name=MSBPHC l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5220 -530 0 0 {name=l2005 lab=VDD}
C {lab_pin.sym} 5180 -500 0 0 {name=l2006 lab=sc_hold}
C {lab_pin.sym} 5220 -470 0 0 {name=l2007 lab=sbh}
C {lab_pin.sym} 5220 -500 0 0 {name=l2008 lab=VDD}
T {holds sbh at VDD} 5260 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5200 -300 0 0 {name=MBCPBC l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5220 -330 0 0 {name=l2013 lab=VDD}
C {lab_pin.sym} 5180 -300 0 0 {name=l2014 lab=sc_hold}
C {lab_pin.sym} 5220 -270 0 0 {name=l2015 lab=cb}
C {lab_pin.sym} 5220 -300 0 0 {name=l2016 lab=VDD}
T {holds cb at VDD} 5260 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5200 -200 0 0 {name=MTDC l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5220 -230 0 0 {name=l2017 lab=tds}
C {lab_pin.sym} 5180 -200 0 0 {name=l2018 lab=sc_hold_n}
C {lab_pin.sym} 5220 -170 0 0 {name=l2019 lab=VSS}
C {lab_pin.sym} 5220 -200 0 0 {name=l2020 lab=VSS}
T {holds the dump's source and well at VSS, so MTD is off} 5260 -220 0 0 0.2 0.2 {}
