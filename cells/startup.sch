v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {power-down clamps, preset of vota and vcz, kick, bias_ok and the VDD12 power-on reset} -400 -1020 0 0 0.4 0.4 {}
C {iopin.sym} -800 -900 0 0 {name=p1 lab=VDD}
C {iopin.sym} -800 -860 0 0 {name=p2 lab=VSS}
C {iopin.sym} -800 -820 0 0 {name=p3 lab=VDD12}
C {ipin.sym} -800 -780 0 0 {name=p4 lab=pd_hv}
C {ipin.sym} -800 -740 0 0 {name=p5 lab=pd_hv_n}
C {ipin.sym} -800 -720 0 0 {name=p14 lab=clk_hv}
C {iopin.sym} -800 -700 0 0 {name=p6 lab=vgp}
C {iopin.sym} -800 -660 0 0 {name=p7 lab=vota}
C {iopin.sym} -800 -620 0 0 {name=p8 lab=vcz}
C {iopin.sym} -800 -580 0 0 {name=p9 lab=vgn}
C {opin.sym} -800 -540 0 0 {name=p10 lab=sc_hold}
C {opin.sym} -800 -500 0 0 {name=p11 lab=bias_ok}
C {opin.sym} -800 -460 0 0 {name=p12 lab=bias_ok12}
C {opin.sym} -800 -420 0 0 {name=p13 lab=por12_n}

T {power-down clamps} -400 -940 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -850 0 0 {name=MCL1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -880 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -420 -850 0 0 {name=l2 lab=pd_hv_n}
C {lab_pin.sym} -380 -820 0 0 {name=l3 lab=vgp}
C {lab_pin.sym} -380 -850 0 0 {name=l4 lab=VDD}
T {vgp to VDD, mirror off} -340 -870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -750 0 0 {name=MCL2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -780 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} -420 -750 0 0 {name=l6 lab=pd_hv_n}
C {lab_pin.sym} -380 -720 0 0 {name=l7 lab=vota}
C {lab_pin.sym} -380 -750 0 0 {name=l8 lab=VDD}
T {vota to VDD, gate buffer off} -340 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 -650 0 0 {name=MCL3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -680 0 0 {name=l9 lab=vgn}
C {lab_pin.sym} -420 -650 0 0 {name=l10 lab=pd_hv}
C {lab_pin.sym} -380 -620 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} -380 -650 0 0 {name=l12 lab=VSS}
T {vgn to VSS} -340 -670 0 0 0.2 0.2 {}

T {current sense and comparator} -400 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -480 0 0 {name=MSS[1:0] l=10u w=7.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -510 0 0 {name=l13 lab=VDD,ss1}
C {lab_pin.sym} -420 -480 0 0 {name=l14 lab=vgp}
C {lab_pin.sym} -380 -450 0 0 {name=l15 lab=ss1,oks}
C {lab_pin.sym} -380 -480 0 0 {name=l16 lab=VDD}
T {quarter copy of the reference, 0.25 uA} -340 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -400 -380 0 0 {name=ROK w=0.5e-6 l=2760e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 -410 0 0 {name=l17 lab=oks}
C {lab_pin.sym} -400 -350 0 0 {name=l18 lab=VSS}
T {8 MOhm, 2 V at the nominal current; MC trips below about 40% at every corner, so the kick stays off in regulation} -360 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 -280 0 0 {name=MC l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -310 0 0 {name=l19 lab=x}
C {lab_pin.sym} -420 -280 0 0 {name=l20 lab=oks}
C {lab_pin.sym} -380 -250 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} -380 -280 0 0 {name=l22 lab=VSS}
T {comparator input, strong against the loads} -340 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -180 0 0 {name=MLD l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -210 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} -420 -180 0 0 {name=l24 lab=vgp}
C {lab_pin.sym} -380 -150 0 0 {name=l25 lab=x}
C {lab_pin.sym} -380 -180 0 0 {name=l26 lab=VDD}
T {load, a 60 nA copy} -340 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -80 0 0 {name=MKP[1:0] l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -110 0 0 {name=l27 lab=VDD,kp1}
C {lab_pin.sym} -420 -80 0 0 {name=l28 lab=bias_ok}
C {lab_pin.sym} -380 -50 0 0 {name=l29 lab=kp1,x}
C {lab_pin.sym} -380 -80 0 0 {name=l30 lab=VDD}
T {keeper, holds x high until current flows, off once bias_ok is up} -340 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 20 0 0 {name=MPX l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -10 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} -420 20 0 0 {name=l32 lab=pd_hv_n}
C {lab_pin.sym} -380 50 0 0 {name=l33 lab=x}
C {lab_pin.sym} -380 20 0 0 {name=l34 lab=VDD}
T {resets x in power-down} -340 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 120 0 0 {name=MI1P l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 90 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} -420 120 0 0 {name=l36 lab=x}
C {lab_pin.sym} -380 150 0 0 {name=l37 lab=bias_ok}
C {lab_pin.sym} -380 120 0 0 {name=l38 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 220 0 0 {name=MI1N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 190 0 0 {name=l39 lab=bias_ok}
C {lab_pin.sym} -420 220 0 0 {name=l40 lab=x}
C {lab_pin.sym} -380 250 0 0 {name=l41 lab=VSS}
C {lab_pin.sym} -380 220 0 0 {name=l42 lab=VSS}
T {minimum inverter} -340 200 0 0 0.2 0.2 {}

T {kick} -400 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 380 0 0 {name=MK[2:0] l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 350 0 0 {name=l43 lab=vcz,k1,k2}
C {lab_pin.sym} -420 380 0 0 {name=l44 lab=x,pre_n,pd_hv_n}
C {lab_pin.sym} -380 410 0 0 {name=l45 lab=k1,k2,k3}
C {lab_pin.sym} -380 380 0 0 {name=l46 lab=VSS}
T {on while no current flows, the preset is over and the macro is not powered down} -340 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 480 0 0 {name=MKL[9:0] l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 450 0 0 {name=l205 lab=k3,kl[1:9]}
C {lab_pin.sym} -420 480 0 0 {name=l206 lab=VDD12}
C {lab_pin.sym} -380 510 0 0 {name=l207 lab=kl[1:9],VSS}
C {lab_pin.sym} -380 480 0 0 {name=l208 lab=VSS}
T {0.5/100 with its gate at VDD12: 15 to 90 nA from vcz over the corners, 1 to 6 mV/us on Cc. Too slow to disturb a wake-up while bias_ok follows, and enough that zero current is no operating point even without a clock} -340 460 0 0 0.2 0.2 {}

T {preset replica at about twenty times the reference current, set by Vgs/R} 200 -940 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -850 0 0 {name=MRR l=10u w=300u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -880 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 180 -850 0 0 {name=l48 lab=vr}
C {lab_pin.sym} 220 -820 0 0 {name=l49 lab=vr}
C {lab_pin.sym} 220 -850 0 0 {name=l50 lab=VDD}
T {reference replica, twenty times W at the same density} 260 -870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -750 0 0 {name=MFR l=2u w=400u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -780 0 0 {name=l51 lab=vr}
C {lab_pin.sym} 180 -750 0 0 {name=l52 lab=vpre}
C {lab_pin.sym} 220 -720 0 0 {name=l53 lab=vpre}
C {lab_pin.sym} 220 -750 0 0 {name=l54 lab=vr}
T {gate buffer replica, twenty times W} 260 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -650 0 0 {name=MSK l=10u w=60u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -680 0 0 {name=l55 lab=vpre}
C {lab_pin.sym} 180 -650 0 0 {name=l56 lab=nb}
C {lab_pin.sym} 220 -620 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 220 -650 0 0 {name=l58 lab=VSS}
T {sink, pulls Cc down at about 1.2 V/us; L of 10 um keeps it equal to MBD with vpre 1 V higher} 260 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -850 0 0 {name=MVR l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -880 0 0 {name=l191 lab=VDD}
C {lab_pin.sym} 480 -850 0 0 {name=l192 lab=pre}
C {lab_pin.sym} 520 -820 0 0 {name=l193 lab=vr}
C {lab_pin.sym} 520 -850 0 0 {name=l194 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -750 0 0 {name=MVP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -780 0 0 {name=l195 lab=VDD}
C {lab_pin.sym} 480 -750 0 0 {name=l196 lab=pre}
C {lab_pin.sym} 520 -720 0 0 {name=l197 lab=vpre}
C {lab_pin.sym} 520 -750 0 0 {name=l198 lab=VDD}
T {replica nodes to VDD outside the preset, so they never float} 560 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -550 0 0 {name=MBE l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -580 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 180 -550 0 0 {name=l60 lab=pre_n}
C {lab_pin.sym} 220 -520 0 0 {name=l61 lab=rbd}
C {lab_pin.sym} 220 -550 0 0 {name=l62 lab=VDD}
T {start-up current into the Vgs/R source during the preset} 260 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -650 0 0 {name=MBA l=5u w=80u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -680 0 0 {name=l219 lab=rbd}
C {lab_pin.sym} 480 -650 0 0 {name=l220 lab=ra}
C {lab_pin.sym} 520 -620 0 0 {name=l221 lab=VSS}
C {lab_pin.sym} 520 -650 0 0 {name=l222 lab=VSS}
T {wide, so its Vgs follows the threshold: Vgs/R follows f*C*Vref within -9% to -3% over the corners, where an rppd across VDD gave -28% to +42%} 560 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 -550 0 0 {name=RB w=0.5e-6 l=75e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -580 0 0 {name=l223 lab=ra}
C {lab_pin.sym} 500 -520 0 0 {name=l224 lab=VSS}
T {38 kOhm, 19 uA at tt} 540 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 -1050 0 0 {name=CB model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -1080 0 0 {name=l245 lab=rbd}
C {lab_pin.sym} 800 -1020 0 0 {name=l246 lab=VSS}
T {0.6 pF, the dominant pole of the Vgs/R loop; without it the loop oscillated through a long preset} 840 -1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -450 0 0 {name=MBB l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -480 0 0 {name=l225 lab=rc}
C {lab_pin.sym} 480 -450 0 0 {name=l226 lab=rbd}
C {lab_pin.sym} 520 -420 0 0 {name=l227 lab=ra}
C {lab_pin.sym} 520 -450 0 0 {name=l228 lab=VSS}
T {holds the Vgs of MBA across RB} 560 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -350 0 0 {name=MBQ l=5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -380 0 0 {name=l229 lab=VDD}
C {lab_pin.sym} 480 -350 0 0 {name=l230 lab=rc}
C {lab_pin.sym} 520 -320 0 0 {name=l231 lab=rc}
C {lab_pin.sym} 520 -350 0 0 {name=l232 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -250 0 0 {name=MBR l=5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -280 0 0 {name=l233 lab=VDD}
C {lab_pin.sym} 480 -250 0 0 {name=l234 lab=rc}
C {lab_pin.sym} 520 -220 0 0 {name=l235 lab=rbd}
C {lab_pin.sym} 520 -250 0 0 {name=l236 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -150 0 0 {name=MBT l=5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -180 0 0 {name=l237 lab=VDD}
C {lab_pin.sym} 480 -150 0 0 {name=l238 lab=rc}
C {lab_pin.sym} 520 -120 0 0 {name=l239 lab=nb}
C {lab_pin.sym} 520 -150 0 0 {name=l240 lab=VDD}
T {one-to-one mirror: feeds MBA and, through MBT, the replica sink} 560 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -50 0 0 {name=MBK l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -80 0 0 {name=l241 lab=VDD}
C {lab_pin.sym} 480 -50 0 0 {name=l242 lab=pre}
C {lab_pin.sym} 520 -20 0 0 {name=l243 lab=rc}
C {lab_pin.sym} 520 -50 0 0 {name=l244 lab=VDD}
T {off outside the preset} 560 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 50 0 0 {name=MBZ l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 20 0 0 {name=l251 lab=rbd}
C {lab_pin.sym} 480 50 0 0 {name=l252 lab=pre_n}
C {lab_pin.sym} 520 80 0 0 {name=l253 lab=VSS}
C {lab_pin.sym} 520 50 0 0 {name=l254 lab=VSS}
T {empties rbd outside the preset, so MBB, RB and MBA carry nothing in operation or in power-down; 0.5/2 takes CB's charge within 0.1 us, and is off while MBE charges rbd} 560 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -350 0 0 {name=MBD l=10u w=60u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -380 0 0 {name=l65 lab=nb}
C {lab_pin.sym} 180 -350 0 0 {name=l66 lab=nb}
C {lab_pin.sym} 220 -320 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 220 -350 0 0 {name=l68 lab=VSS}
T {matched to MSK} 260 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -250 0 0 {name=MBO l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -280 0 0 {name=l69 lab=nb}
C {lab_pin.sym} 180 -250 0 0 {name=l70 lab=pre_n}
C {lab_pin.sym} 220 -220 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 220 -250 0 0 {name=l72 lab=VSS}
T {sink off outside the preset} 260 -270 0 0 0.2 0.2 {}

T {preset switches} 200 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -80 0 0 {name=MTA1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -110 0 0 {name=l73 lab=vota}
C {lab_pin.sym} 180 -80 0 0 {name=l74 lab=pre}
C {lab_pin.sym} 220 -50 0 0 {name=l75 lab=vpre}
C {lab_pin.sym} 220 -80 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 20 0 0 {name=MTA2 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -10 0 0 {name=l77 lab=vpre}
C {lab_pin.sym} 180 20 0 0 {name=l78 lab=pre_n}
C {lab_pin.sym} 220 50 0 0 {name=l79 lab=vota}
C {lab_pin.sym} 220 20 0 0 {name=l80 lab=VDD}
T {transmission gate, vota to vpre} 260 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 120 0 0 {name=MTB1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 90 0 0 {name=l81 lab=vcz}
C {lab_pin.sym} 180 120 0 0 {name=l82 lab=pre}
C {lab_pin.sym} 220 150 0 0 {name=l83 lab=vpre}
C {lab_pin.sym} 220 120 0 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 220 0 0 {name=MTB2 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 190 0 0 {name=l85 lab=vpre}
C {lab_pin.sym} 180 220 0 0 {name=l86 lab=pre_n}
C {lab_pin.sym} 220 250 0 0 {name=l87 lab=vcz}
C {lab_pin.sym} 220 220 0 0 {name=l88 lab=VDD}
T {transmission gate, vcz to vpre, so Cc needs no slew after release. The PMOS halves pull from VDD, where the NMOS ones are weak. They are 2 um long because at 0.45 um they leaked 0.5 nA into vota and vcz at 125 C, 1 mV of OTA offset} 260 140 0 0 0.2 0.2 {}

T {preset timer, counts clock periods by charge sharing} 800 -940 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -850 0 0 {name=MPA l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -880 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 1080 -850 0 0 {name=l90 lab=clk_hv}
C {lab_pin.sym} 1120 -820 0 0 {name=l91 lab=cp}
C {lab_pin.sym} 1120 -850 0 0 {name=l92 lab=VDD}
T {charges the pump capacitor while the clock is low} 1160 -870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -750 0 0 {name=MPB l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -780 0 0 {name=l199 lab=cp}
C {lab_pin.sym} 1080 -750 0 0 {name=l200 lab=clk_hv}
C {lab_pin.sym} 1120 -720 0 0 {name=l201 lab=ct}
C {lab_pin.sym} 1120 -750 0 0 {name=l202 lab=VSS}
T {shares it into ct while the clock is high} 1160 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 -650 0 0 {name=CP model=cap_cmim w=6.2e-6 l=6.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -680 0 0 {name=l203 lab=cp}
C {lab_pin.sym} 1100 -620 0 0 {name=l204 lab=VSS}
T {59 fF, each clock period moves ct 9% of the way to VDD} 1140 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 -750 0 0 {name=CT model=cap_cmim w=16.9e-6 l=16.9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -780 0 0 {name=l93 lab=ct}
C {lab_pin.sym} 800 -720 0 0 {name=l94 lab=VSS}
T {0.43 pF, five charge steps reach the comparator, so the preset ends 4 to 5 us after release, and never without a clock} 840 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -650 0 0 {name=MTR l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -680 0 0 {name=l95 lab=ct}
C {lab_pin.sym} 780 -650 0 0 {name=l96 lab=pd_hv}
C {lab_pin.sym} 820 -620 0 0 {name=l97 lab=VSS}
C {lab_pin.sym} 820 -650 0 0 {name=l98 lab=VSS}
T {timer reset in power-down} 860 -670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -550 0 0 {name=MLA l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -580 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} 780 -550 0 0 {name=l100 lab=pd_hv}
C {lab_pin.sym} 820 -520 0 0 {name=l101 lab=la}
C {lab_pin.sym} 820 -550 0 0 {name=l102 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -450 0 0 {name=MLB l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -480 0 0 {name=l103 lab=la}
C {lab_pin.sym} 780 -450 0 0 {name=l104 lab=sf}
C {lab_pin.sym} 820 -420 0 0 {name=l105 lab=ct}
C {lab_pin.sym} 820 -450 0 0 {name=l106 lab=VDD}
T {pulls ct to VDD once the flop has ended the preset, so the comparator draws no current. Gated by sf, not pre: pre is low in power-down, and with pre on MLB a slow fall of pd_hv at release charged ct past the trip and skipped the preset} 860 -470 0 0 0.2 0.2 {}

T {comparator, below = NOT ct; sc_hold = pd_hv OR pre} 800 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -280 0 0 {name=MN1P l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -310 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 780 -280 0 0 {name=l108 lab=ct}
C {lab_pin.sym} 820 -250 0 0 {name=l109 lab=below}
C {lab_pin.sym} 820 -280 0 0 {name=l110 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -80 0 0 {name=MN1N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -110 0 0 {name=l115 lab=below}
C {lab_pin.sym} 780 -80 0 0 {name=l116 lab=ct}
C {lab_pin.sym} 820 -50 0 0 {name=l117 lab=VSS}
C {lab_pin.sym} 820 -80 0 0 {name=l118 lab=VSS}
T {minimum comparator inverter, trips near 1.35 V on ct at 3.0 V and 1.65 V at 3.6 V. It has no power-down input: MTR holds ct low, so the flop sees an empty timer, not a full one, at release} 860 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 120 0 0 {name=MPIP l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 90 0 0 {name=l123 lab=VDD}
C {lab_pin.sym} 780 120 0 0 {name=l124 lab=pre}
C {lab_pin.sym} 820 150 0 0 {name=l125 lab=pre_n}
C {lab_pin.sym} 820 120 0 0 {name=l126 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 220 0 0 {name=MPIN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 190 0 0 {name=l127 lab=pre_n}
C {lab_pin.sym} 780 220 0 0 {name=l128 lab=pre}
C {lab_pin.sym} 820 250 0 0 {name=l129 lab=VSS}
C {lab_pin.sym} 820 220 0 0 {name=l130 lab=VSS}
T {strong, drives both preset gates and the bias enable} 860 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 320 0 0 {name=MH1P l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 290 0 0 {name=l131 lab=VDD}
C {lab_pin.sym} 780 320 0 0 {name=l132 lab=pd_hv}
C {lab_pin.sym} 820 350 0 0 {name=l133 lab=h1}
C {lab_pin.sym} 820 320 0 0 {name=l134 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 420 0 0 {name=MH2P l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 390 0 0 {name=l135 lab=h1}
C {lab_pin.sym} 780 420 0 0 {name=l136 lab=pre}
C {lab_pin.sym} 820 450 0 0 {name=l137 lab=sc_hold_n}
C {lab_pin.sym} 820 420 0 0 {name=l138 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 520 0 0 {name=MH1N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 490 0 0 {name=l139 lab=sc_hold_n}
C {lab_pin.sym} 780 520 0 0 {name=l140 lab=pd_hv}
C {lab_pin.sym} 820 550 0 0 {name=l141 lab=VSS}
C {lab_pin.sym} 820 520 0 0 {name=l142 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 620 0 0 {name=MH2N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 590 0 0 {name=l143 lab=sc_hold_n}
C {lab_pin.sym} 780 620 0 0 {name=l144 lab=pre}
C {lab_pin.sym} 820 650 0 0 {name=l145 lab=VSS}
C {lab_pin.sym} 820 620 0 0 {name=l146 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 720 0 0 {name=MHIP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 690 0 0 {name=l147 lab=VDD}
C {lab_pin.sym} 780 720 0 0 {name=l148 lab=sc_hold_n}
C {lab_pin.sym} 820 750 0 0 {name=l149 lab=sc_hold}
C {lab_pin.sym} 820 720 0 0 {name=l150 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 820 0 0 {name=MHIN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 790 0 0 {name=l151 lab=sc_hold}
C {lab_pin.sym} 780 820 0 0 {name=l152 lab=sc_hold_n}
C {lab_pin.sym} 820 850 0 0 {name=l153 lab=VSS}
C {lab_pin.sym} 820 820 0 0 {name=l154 lab=VSS}
T {minimum NOR and inverter} 860 500 0 0 0.2 0.2 {}

T {bias_ok into VDD12, low while VDD is absent} 1400 -940 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -850 0 0 {name=MBS1P l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -880 0 0 {name=l155 lab=VDD12}
C {lab_pin.sym} 1380 -850 0 0 {name=l156 lab=bias_ok}
C {lab_pin.sym} 1420 -820 0 0 {name=l157 lab=bok12_n}
C {lab_pin.sym} 1420 -850 0 0 {name=l158 lab=VDD12}
T {thick oxide, takes the 3.3 V input on a 1.2 V supply} 1460 -870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -750 0 0 {name=MBS1N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -780 0 0 {name=l159 lab=bok12_n}
C {lab_pin.sym} 1380 -750 0 0 {name=l160 lab=bias_ok}
C {lab_pin.sym} 1420 -720 0 0 {name=l161 lab=VSS}
C {lab_pin.sym} 1420 -750 0 0 {name=l162 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -650 0 0 {name=MBS2P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -680 0 0 {name=l163 lab=VDD12}
C {lab_pin.sym} 1380 -650 0 0 {name=l164 lab=bok12_n}
C {lab_pin.sym} 1420 -620 0 0 {name=l165 lab=bias_ok12}
C {lab_pin.sym} 1420 -650 0 0 {name=l166 lab=VDD12}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -550 0 0 {name=MBS2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -580 0 0 {name=l167 lab=bias_ok12}
C {lab_pin.sym} 1380 -550 0 0 {name=l168 lab=bok12_n}
C {lab_pin.sym} 1420 -520 0 0 {name=l169 lab=VSS}
C {lab_pin.sym} 1420 -550 0 0 {name=l170 lab=VSS}
T {minimum 1.2 V inverter} 1460 -570 0 0 0.2 0.2 {}

T {VDD12 power-on reset: pd_hv_n into VDD12, low while VDD12 is under the clock generator's threshold, in power-down and while VDD is absent} 1400 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -150 0 0 {name=MPR1P l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -180 0 0 {name=l175 lab=VDD12}
C {lab_pin.sym} 1380 -150 0 0 {name=l176 lab=pd_hv_n}
C {lab_pin.sym} 1420 -120 0 0 {name=l177 lab=por_b}
C {lab_pin.sym} 1420 -150 0 0 {name=l178 lab=VDD12}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -50 0 0 {name=MPR1N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -80 0 0 {name=l179 lab=por_b}
C {lab_pin.sym} 1380 -50 0 0 {name=l180 lab=pd_hv_n}
C {lab_pin.sym} 1420 -20 0 0 {name=l181 lab=VSS}
C {lab_pin.sym} 1420 -50 0 0 {name=l182 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 50 0 0 {name=MPR2P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 20 0 0 {name=l183 lab=VDD12}
C {lab_pin.sym} 1380 50 0 0 {name=l184 lab=por_b}
C {lab_pin.sym} 1420 80 0 0 {name=l185 lab=por12_n}
C {lab_pin.sym} 1420 50 0 0 {name=l186 lab=VDD12}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 150 0 0 {name=MPR2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 120 0 0 {name=l187 lab=por12_n}
C {lab_pin.sym} 1380 150 0 0 {name=l188 lab=por_b}
C {lab_pin.sym} 1420 180 0 0 {name=l189 lab=VSS}
C {lab_pin.sym} 1420 150 0 0 {name=l190 lab=VSS}
T {thick oxide input stage as in the bias_ok shifter, then a minimum 1.2 V inverter} 1460 130 0 0 0.2 0.2 {}

T {wiring of the kick and sense stack nodes, estimates, so that they cannot ring outside the rails} -400 880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -400 960 0 0 {name=CW1[2:0] model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -400 930 0 0 {name=l247 lab=k1,k2,k3}
C {lab_pin.sym} -400 990 0 0 {name=l248 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -300 960 0 0 {name=CW2[1:0] model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -300 930 0 0 {name=l249 lab=kp1,ss1}
C {lab_pin.sym} -300 990 0 0 {name=l250 lab=VDD}

T {clocked end of the preset, the comparator sampled on the falling edge of clk_hv, half a period after each charge step} 2000 -1020 0 0 0.3 0.3 {}
T {gain after the comparator} 2000 -940 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -850 0 0 {name=MCA1P l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -880 0 0 {name=lt1 lab=VDD}
C {lab_pin.sym} 1980 -850 0 0 {name=lt2 lab=below}
C {lab_pin.sym} 2020 -820 0 0 {name=lt3 lab=cmp1}
C {lab_pin.sym} 2020 -850 0 0 {name=lt4 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -750 0 0 {name=MCA1N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -780 0 0 {name=lt5 lab=cmp1}
C {lab_pin.sym} 1980 -750 0 0 {name=lt6 lab=below}
C {lab_pin.sym} 2020 -720 0 0 {name=lt7 lab=VSS}
C {lab_pin.sym} 2020 -750 0 0 {name=lt8 lab=VSS}
T {three minimum inverters of gain, so the flop sees a mid-level input only when a charge step lands ct right at the trip} 2060 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -650 0 0 {name=MCA2P l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -680 0 0 {name=lt9 lab=VDD}
C {lab_pin.sym} 1980 -650 0 0 {name=lt10 lab=cmp1}
C {lab_pin.sym} 2020 -620 0 0 {name=lt11 lab=cmp2}
C {lab_pin.sym} 2020 -650 0 0 {name=lt12 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -550 0 0 {name=MCA2N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -580 0 0 {name=lt13 lab=cmp2}
C {lab_pin.sym} 1980 -550 0 0 {name=lt14 lab=cmp1}
C {lab_pin.sym} 2020 -520 0 0 {name=lt15 lab=VSS}
C {lab_pin.sym} 2020 -550 0 0 {name=lt16 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -450 0 0 {name=MCA3P l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -480 0 0 {name=lt17 lab=VDD}
C {lab_pin.sym} 1980 -450 0 0 {name=lt18 lab=cmp2}
C {lab_pin.sym} 2020 -420 0 0 {name=lt19 lab=above}
C {lab_pin.sym} 2020 -450 0 0 {name=lt20 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -350 0 0 {name=MCA3N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -380 0 0 {name=lt21 lab=above}
C {lab_pin.sym} 1980 -350 0 0 {name=lt22 lab=cmp2}
C {lab_pin.sym} 2020 -320 0 0 {name=lt23 lab=VSS}
C {lab_pin.sym} 2020 -350 0 0 {name=lt24 lab=VSS}
T {local clock, stopped once the preset has ended, ckb = NAND(clk_hv, sf) and ck = NOT ckb} 2000 -270 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -150 0 0 {name=MCKP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -180 0 0 {name=lt25 lab=VDD}
C {lab_pin.sym} 1980 -150 0 0 {name=lt26 lab=clk_hv}
C {lab_pin.sym} 2020 -120 0 0 {name=lt27 lab=ckb}
C {lab_pin.sym} 2020 -150 0 0 {name=lt28 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -50 0 0 {name=MCKN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -80 0 0 {name=lt29 lab=ckb}
C {lab_pin.sym} 1980 -50 0 0 {name=lt30 lab=clk_hv}
C {lab_pin.sym} 2020 -20 0 0 {name=lt31 lab=ckn1}
C {lab_pin.sym} 2020 -50 0 0 {name=lt32 lab=VSS}
T {minimum NAND; done only changes while clk_hv is low, so the gate never cuts a clock pulse} 2060 -70 0 0 0.2 0.2 {}
T {master, transparent while ck is high, cleared by pd_hv} 2600 -940 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 -850 0 0 {name=MFM1N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -880 0 0 {name=lt33 lab=above}
C {lab_pin.sym} 2580 -850 0 0 {name=lt34 lab=ck}
C {lab_pin.sym} 2620 -820 0 0 {name=lt35 lab=m}
C {lab_pin.sym} 2620 -850 0 0 {name=lt36 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -750 0 0 {name=MFM1P l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -780 0 0 {name=lt37 lab=m}
C {lab_pin.sym} 2580 -750 0 0 {name=lt38 lab=ckb}
C {lab_pin.sym} 2620 -720 0 0 {name=lt39 lab=above}
C {lab_pin.sym} 2620 -750 0 0 {name=lt40 lab=VDD}
T {input transmission gate, minimum} 2660 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -650 0 0 {name=MFM2P l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -680 0 0 {name=lt41 lab=VDD}
C {lab_pin.sym} 2580 -650 0 0 {name=lt42 lab=m}
C {lab_pin.sym} 2620 -620 0 0 {name=lt43 lab=mb}
C {lab_pin.sym} 2620 -650 0 0 {name=lt44 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -550 0 0 {name=MFM3P l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -580 0 0 {name=lt45 lab=VDD}
C {lab_pin.sym} 2580 -550 0 0 {name=lt46 lab=pd_hv_n}
C {lab_pin.sym} 2620 -520 0 0 {name=lt47 lab=mb}
C {lab_pin.sym} 2620 -550 0 0 {name=lt48 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 -450 0 0 {name=MFM2N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -480 0 0 {name=lt49 lab=mb}
C {lab_pin.sym} 2580 -450 0 0 {name=lt50 lab=m}
C {lab_pin.sym} 2620 -420 0 0 {name=lt51 lab=mn1}
C {lab_pin.sym} 2620 -450 0 0 {name=lt52 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 -350 0 0 {name=MFM3N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -380 0 0 {name=lt53 lab=mn1}
C {lab_pin.sym} 2580 -350 0 0 {name=lt54 lab=pd_hv_n}
C {lab_pin.sym} 2620 -320 0 0 {name=lt55 lab=VSS}
C {lab_pin.sym} 2620 -350 0 0 {name=lt56 lab=VSS}
T {mb = NAND(m, pd_hv_n), minimum, high in power-down} 2660 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -250 0 0 {name=MFM4P l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -280 0 0 {name=lt57 lab=VDD}
C {lab_pin.sym} 2580 -250 0 0 {name=lt58 lab=mb}
C {lab_pin.sym} 2620 -220 0 0 {name=lt59 lab=mf}
C {lab_pin.sym} 2620 -250 0 0 {name=lt60 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 -150 0 0 {name=MFM4N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -180 0 0 {name=lt61 lab=mf}
C {lab_pin.sym} 2580 -150 0 0 {name=lt62 lab=mb}
C {lab_pin.sym} 2620 -120 0 0 {name=lt63 lab=VSS}
C {lab_pin.sym} 2620 -150 0 0 {name=lt64 lab=VSS}
T {feedback inverter, minimum} 2660 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 -50 0 0 {name=MFM5N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -80 0 0 {name=lt65 lab=mf}
C {lab_pin.sym} 2580 -50 0 0 {name=lt66 lab=ckb}
C {lab_pin.sym} 2620 -20 0 0 {name=lt67 lab=m}
C {lab_pin.sym} 2620 -50 0 0 {name=lt68 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 50 0 0 {name=MFM5P l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 20 0 0 {name=lt69 lab=m}
C {lab_pin.sym} 2580 50 0 0 {name=lt70 lab=ck}
C {lab_pin.sym} 2620 80 0 0 {name=lt71 lab=mf}
C {lab_pin.sym} 2620 50 0 0 {name=lt72 lab=VDD}
T {feedback transmission gate, minimum, closed while ck is low} 2660 30 0 0 0.2 0.2 {}
T {slave, transparent while ck is low, cleared by pd_hv} 3200 -940 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 -850 0 0 {name=MFS1N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -880 0 0 {name=lt73 lab=mb}
C {lab_pin.sym} 3180 -850 0 0 {name=lt74 lab=ckb}
C {lab_pin.sym} 3220 -820 0 0 {name=lt75 lab=s}
C {lab_pin.sym} 3220 -850 0 0 {name=lt76 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -750 0 0 {name=MFS1P l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -780 0 0 {name=lt77 lab=s}
C {lab_pin.sym} 3180 -750 0 0 {name=lt78 lab=ck}
C {lab_pin.sym} 3220 -720 0 0 {name=lt79 lab=mb}
C {lab_pin.sym} 3220 -750 0 0 {name=lt80 lab=VDD}
T {input transmission gate, minimum} 3260 -770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -650 0 0 {name=MFS2P l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -680 0 0 {name=lt81 lab=VDD}
C {lab_pin.sym} 3180 -650 0 0 {name=lt82 lab=s}
C {lab_pin.sym} 3220 -620 0 0 {name=lt83 lab=sn1}
C {lab_pin.sym} 3220 -650 0 0 {name=lt84 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -550 0 0 {name=MFS3P l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -580 0 0 {name=lt85 lab=sn1}
C {lab_pin.sym} 3180 -550 0 0 {name=lt86 lab=pd_hv}
C {lab_pin.sym} 3220 -520 0 0 {name=lt87 lab=done}
C {lab_pin.sym} 3220 -550 0 0 {name=lt88 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 -450 0 0 {name=MFS2N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -480 0 0 {name=lt89 lab=done}
C {lab_pin.sym} 3180 -450 0 0 {name=lt90 lab=s}
C {lab_pin.sym} 3220 -420 0 0 {name=lt91 lab=VSS}
C {lab_pin.sym} 3220 -450 0 0 {name=lt92 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 -350 0 0 {name=MFS3N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -380 0 0 {name=lt93 lab=done}
C {lab_pin.sym} 3180 -350 0 0 {name=lt94 lab=pd_hv}
C {lab_pin.sym} 3220 -320 0 0 {name=lt95 lab=VSS}
C {lab_pin.sym} 3220 -350 0 0 {name=lt96 lab=VSS}
T {done = NOR(s, pd_hv), minimum, low in power-down} 3260 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -250 0 0 {name=MFS4P l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -280 0 0 {name=lt97 lab=VDD}
C {lab_pin.sym} 3180 -250 0 0 {name=lt98 lab=done}
C {lab_pin.sym} 3220 -220 0 0 {name=lt99 lab=sf}
C {lab_pin.sym} 3220 -250 0 0 {name=lt100 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 -150 0 0 {name=MFS4N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -180 0 0 {name=lt101 lab=sf}
C {lab_pin.sym} 3180 -150 0 0 {name=lt102 lab=done}
C {lab_pin.sym} 3220 -120 0 0 {name=lt103 lab=VSS}
C {lab_pin.sym} 3220 -150 0 0 {name=lt104 lab=VSS}
T {feedback inverter, minimum} 3260 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 -50 0 0 {name=MFS5N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -80 0 0 {name=lt105 lab=sf}
C {lab_pin.sym} 3180 -50 0 0 {name=lt106 lab=ck}
C {lab_pin.sym} 3220 -20 0 0 {name=lt107 lab=s}
C {lab_pin.sym} 3220 -50 0 0 {name=lt108 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 50 0 0 {name=MFS5P l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 20 0 0 {name=lt109 lab=s}
C {lab_pin.sym} 3180 50 0 0 {name=lt110 lab=ckb}
C {lab_pin.sym} 3220 80 0 0 {name=lt111 lab=sf}
C {lab_pin.sym} 3220 50 0 0 {name=lt112 lab=VDD}
T {feedback transmission gate, minimum, closed while ck is high} 3260 30 0 0 0.2 0.2 {}
T {pre = NOR(done, pd_hv)} 3800 -940 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 -850 0 0 {name=MPD1P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 -880 0 0 {name=lt113 lab=VDD}
C {lab_pin.sym} 3780 -850 0 0 {name=lt114 lab=done}
C {lab_pin.sym} 3820 -820 0 0 {name=lt115 lab=dn1}
C {lab_pin.sym} 3820 -850 0 0 {name=lt116 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 -750 0 0 {name=MPD2P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 -780 0 0 {name=lt117 lab=dn1}
C {lab_pin.sym} 3780 -750 0 0 {name=lt118 lab=pd_hv}
C {lab_pin.sym} 3820 -720 0 0 {name=lt119 lab=pre}
C {lab_pin.sym} 3820 -750 0 0 {name=lt120 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3800 -650 0 0 {name=MPD1N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 -680 0 0 {name=lt121 lab=pre}
C {lab_pin.sym} 3780 -650 0 0 {name=lt122 lab=done}
C {lab_pin.sym} 3820 -620 0 0 {name=lt123 lab=VSS}
C {lab_pin.sym} 3820 -650 0 0 {name=lt124 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3800 -550 0 0 {name=MPD2N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 -580 0 0 {name=lt125 lab=pre}
C {lab_pin.sym} 3780 -550 0 0 {name=lt126 lab=pd_hv}
C {lab_pin.sym} 3820 -520 0 0 {name=lt127 lab=VSS}
C {lab_pin.sym} 3820 -550 0 0 {name=lt128 lab=VSS}
T {twice minimum, drives the preset gates, the replica switches and MLB} 3860 -570 0 0 0.2 0.2 {}
T {wiring of the timer, flop and logic nodes, estimates; no latch or stack node is a bare junction} 4400 -940 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 4400 -850 0 0 {name=CWT1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4400 -880 0 0 {name=lt129 lab=below}
C {lab_pin.sym} 4400 -820 0 0 {name=lt130 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4600 -850 0 0 {name=CWT2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4600 -880 0 0 {name=lt131 lab=cmp1}
C {lab_pin.sym} 4600 -820 0 0 {name=lt132 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4800 -850 0 0 {name=CWT3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4800 -880 0 0 {name=lt133 lab=cmp2}
C {lab_pin.sym} 4800 -820 0 0 {name=lt134 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 5000 -850 0 0 {name=CWT4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 5000 -880 0 0 {name=lt135 lab=above}
C {lab_pin.sym} 5000 -820 0 0 {name=lt136 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 5200 -850 0 0 {name=CWT5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 5200 -880 0 0 {name=lt137 lab=ckb}
C {lab_pin.sym} 5200 -820 0 0 {name=lt138 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 5400 -850 0 0 {name=CWT6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 5400 -880 0 0 {name=lt139 lab=m}
C {lab_pin.sym} 5400 -820 0 0 {name=lt140 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4400 -730 0 0 {name=CWT7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4400 -760 0 0 {name=lt141 lab=mb}
C {lab_pin.sym} 4400 -700 0 0 {name=lt142 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4600 -730 0 0 {name=CWT8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 4600 -760 0 0 {name=lt143 lab=mn1}
C {lab_pin.sym} 4600 -700 0 0 {name=lt144 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4800 -730 0 0 {name=CWT9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4800 -760 0 0 {name=lt145 lab=mf}
C {lab_pin.sym} 4800 -700 0 0 {name=lt146 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 5000 -730 0 0 {name=CWT10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 5000 -760 0 0 {name=lt147 lab=s}
C {lab_pin.sym} 5000 -700 0 0 {name=lt148 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 5200 -730 0 0 {name=CWT11 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 5200 -760 0 0 {name=lt149 lab=sn1}
C {lab_pin.sym} 5200 -700 0 0 {name=lt150 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 5400 -730 0 0 {name=CWT12 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 5400 -760 0 0 {name=lt151 lab=done}
C {lab_pin.sym} 5400 -700 0 0 {name=lt152 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4400 -610 0 0 {name=CWT13 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4400 -640 0 0 {name=lt153 lab=sf}
C {lab_pin.sym} 4400 -580 0 0 {name=lt154 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4600 -610 0 0 {name=CWT14 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 4600 -640 0 0 {name=lt155 lab=dn1}
C {lab_pin.sym} 4600 -580 0 0 {name=lt156 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4800 -610 0 0 {name=CWT15 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 4800 -640 0 0 {name=lt157 lab=pre}
C {lab_pin.sym} 4800 -580 0 0 {name=lt158 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 5000 -610 0 0 {name=CWT16 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 5000 -640 0 0 {name=lt159 lab=pre_n}
C {lab_pin.sym} 5000 -580 0 0 {name=lt160 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 5400 -610 0 0 {name=CWT18 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 5400 -640 0 0 {name=lt163 lab=la}
C {lab_pin.sym} 5400 -580 0 0 {name=lt164 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4400 -490 0 0 {name=CWT19 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 4400 -520 0 0 {name=lt165 lab=h1}
C {lab_pin.sym} 4400 -460 0 0 {name=lt166 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4600 -490 0 0 {name=CWT20 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4600 -520 0 0 {name=lt167 lab=sc_hold_n}
C {lab_pin.sym} 4600 -460 0 0 {name=lt168 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4800 -490 0 0 {name=CWT21 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4800 -520 0 0 {name=lt169 lab=por_b}
C {lab_pin.sym} 4800 -460 0 0 {name=lt170 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 5000 -490 0 0 {name=CWT22 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 5000 -520 0 0 {name=lt171 lab=bok12_n}
C {lab_pin.sym} 5000 -460 0 0 {name=lt172 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 5200 -490 0 0 {name=CWT23 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 5200 -520 0 0 {name=lt173 lab=x}
C {lab_pin.sym} 5200 -460 0 0 {name=lt174 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 5400 -490 0 0 {name=CWT24 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 5400 -520 0 0 {name=lt175 lab=kp1}
C {lab_pin.sym} 5400 -460 0 0 {name=lt176 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4400 -370 0 0 {name=CWT25 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 4400 -400 0 0 {name=lt177 lab=ss1}
C {lab_pin.sym} 4400 -340 0 0 {name=lt178 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4600 -370 0 0 {name=CWT26 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 4600 -400 0 0 {name=lt179 lab=bias_ok}
C {lab_pin.sym} 4600 -340 0 0 {name=lt180 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4400 -250 0 0 {name=CWK[4:1] model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 4400 -280 0 0 {name=lt181 lab=k[4:1]}
C {lab_pin.sym} 4400 -220 0 0 {name=lt182 lab=VSS}
T {kick stack nodes} 4440 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 50 0 0 {name=MCK2N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 20 0 0 {name=lt401 lab=ckn1}
C {lab_pin.sym} 1980 50 0 0 {name=lt402 lab=sf}
C {lab_pin.sym} 2020 80 0 0 {name=lt403 lab=VSS}
C {lab_pin.sym} 2020 50 0 0 {name=lt404 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 150 0 0 {name=MCK2P l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 120 0 0 {name=lt405 lab=VDD}
C {lab_pin.sym} 1980 150 0 0 {name=lt406 lab=sf}
C {lab_pin.sym} 2020 180 0 0 {name=lt407 lab=ckb}
C {lab_pin.sym} 2020 150 0 0 {name=lt408 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 250 0 0 {name=MCK3P l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 220 0 0 {name=lt409 lab=VDD}
C {lab_pin.sym} 1980 250 0 0 {name=lt410 lab=ckb}
C {lab_pin.sym} 2020 280 0 0 {name=lt411 lab=ck}
C {lab_pin.sym} 2020 250 0 0 {name=lt412 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 350 0 0 {name=MCK3N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 320 0 0 {name=lt413 lab=ck}
C {lab_pin.sym} 1980 350 0 0 {name=lt414 lab=ckb}
C {lab_pin.sym} 2020 380 0 0 {name=lt415 lab=VSS}
C {lab_pin.sym} 2020 350 0 0 {name=lt416 lab=VSS}
T {minimum inverter} 2060 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4800 -250 0 0 {name=CWT27 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 4800 -280 0 0 {name=lt417 lab=ck}
C {lab_pin.sym} 4800 -220 0 0 {name=lt418 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 5000 -250 0 0 {name=CWT28 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 5000 -280 0 0 {name=lt419 lab=ckn1}
C {lab_pin.sym} 5000 -220 0 0 {name=lt420 lab=VSS}
