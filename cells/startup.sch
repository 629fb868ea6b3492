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
C {lab_pin.sym} -380 350 0 0 {name=l43 lab=vcz,k[1:2]}
C {lab_pin.sym} -420 380 0 0 {name=l44 lab=x,pre_n,clk_hv}
C {lab_pin.sym} -380 410 0 0 {name=l45 lab=k[1:2],kp}
C {lab_pin.sym} -380 380 0 0 {name=l46 lab=VSS}
T {shares CK with vcz while the clock is high, no current flows and the preset is over} -340 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 480 0 0 {name=MKD l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 450 0 0 {name=l205 lab=kp}
C {lab_pin.sym} -420 480 0 0 {name=l206 lab=clk_n}
C {lab_pin.sym} -380 510 0 0 {name=l207 lab=VSS}
C {lab_pin.sym} -380 480 0 0 {name=l208 lab=VSS}
T {empties CK while the clock is low} -340 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -400 580 0 0 {name=CK model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -400 550 0 0 {name=l209 lab=kp}
C {lab_pin.sym} -400 610 0 0 {name=l210 lab=VSS}
T {14 fF, about 50 nA from vcz at 1 MHz, 3 mV/us on Cc; too slow to disturb a wake-up while bias_ok follows} -360 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 680 0 0 {name=MKIP l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -380 650 0 0 {name=l211 lab=VDD}
C {lab_pin.sym} -420 680 0 0 {name=l212 lab=clk_hv}
C {lab_pin.sym} -380 710 0 0 {name=l213 lab=clk_n}
C {lab_pin.sym} -380 680 0 0 {name=l214 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 780 0 0 {name=MKIN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 750 0 0 {name=l215 lab=clk_n}
C {lab_pin.sym} -420 780 0 0 {name=l216 lab=clk_hv}
C {lab_pin.sym} -380 810 0 0 {name=l217 lab=VSS}
C {lab_pin.sym} -380 780 0 0 {name=l218 lab=VSS}
T {minimum inverter} -340 760 0 0 0.2 0.2 {}

T {preset replica at about twenty times the reference current} 200 -940 0 0 0.3 0.3 {}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -550 0 0 {name=MBE l=5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -580 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 180 -550 0 0 {name=l60 lab=pre_n}
C {lab_pin.sym} 220 -520 0 0 {name=l61 lab=nb}
C {lab_pin.sym} 220 -550 0 0 {name=l62 lab=VDD}
T {replica current, on during the preset: 18.6 uA at tt. Its mobility and the supply move it with f*C*Vref within -22% to +4% over the corners, where an rppd across VDD gave -28% to +42%. It errs low, so the outputs approach from below} 260 -570 0 0 0.2 0.2 {}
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
C {sg13g2_pr/cap_cmim.sym} 800 -750 0 0 {name=CT model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -780 0 0 {name=l93 lab=ct}
C {lab_pin.sym} 800 -720 0 0 {name=l94 lab=VSS}
T {0.6 pF, the preset ends after about eight clock periods, and never without a clock} 840 -770 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 780 -450 0 0 {name=l104 lab=pre}
C {lab_pin.sym} 820 -420 0 0 {name=l105 lab=ct}
C {lab_pin.sym} 820 -450 0 0 {name=l106 lab=VDD}
T {latch, holds ct high after the preset, open in power-down} 860 -470 0 0 0.2 0.2 {}

T {pre = NOR(ct, pd_hv), sc_hold = pd_hv OR pre} 800 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -280 0 0 {name=MN1P l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -310 0 0 {name=l107 lab=VDD}
C {lab_pin.sym} 780 -280 0 0 {name=l108 lab=ct}
C {lab_pin.sym} 820 -250 0 0 {name=l109 lab=n1}
C {lab_pin.sym} 820 -280 0 0 {name=l110 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -180 0 0 {name=MN2P l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -210 0 0 {name=l111 lab=n1}
C {lab_pin.sym} 780 -180 0 0 {name=l112 lab=pd_hv}
C {lab_pin.sym} 820 -150 0 0 {name=l113 lab=pre}
C {lab_pin.sym} 820 -180 0 0 {name=l114 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -80 0 0 {name=MN1N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -110 0 0 {name=l115 lab=pre}
C {lab_pin.sym} 780 -80 0 0 {name=l116 lab=ct}
C {lab_pin.sym} 820 -50 0 0 {name=l117 lab=VSS}
C {lab_pin.sym} 820 -80 0 0 {name=l118 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 20 0 0 {name=MN2N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -10 0 0 {name=l119 lab=pre}
C {lab_pin.sym} 780 20 0 0 {name=l120 lab=pd_hv}
C {lab_pin.sym} 820 50 0 0 {name=l121 lab=VSS}
C {lab_pin.sym} 820 20 0 0 {name=l122 lab=VSS}
T {minimum NOR} 860 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 120 0 0 {name=MPIP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 90 0 0 {name=l123 lab=VDD}
C {lab_pin.sym} 780 120 0 0 {name=l124 lab=pre}
C {lab_pin.sym} 820 150 0 0 {name=l125 lab=pre_n}
C {lab_pin.sym} 820 120 0 0 {name=l126 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 220 0 0 {name=MPIN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 190 0 0 {name=l127 lab=pre_n}
C {lab_pin.sym} 780 220 0 0 {name=l128 lab=pre}
C {lab_pin.sym} 820 250 0 0 {name=l129 lab=VSS}
C {lab_pin.sym} 820 220 0 0 {name=l130 lab=VSS}
T {minimum inverter} 860 200 0 0 0.2 0.2 {}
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

T {VDD12 power-on reset} 1400 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 1400 -350 0 0 {name=RPOR w=0.5e-6 l=680e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -380 0 0 {name=l171 lab=VDD12}
C {lab_pin.sym} 1400 -320 0 0 {name=l172 lab=pr}
T {2 MOhm} 1440 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -250 0 0 {name=CPOR model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -280 0 0 {name=l173 lab=pr}
C {lab_pin.sym} 1400 -220 0 0 {name=l174 lab=VSS}
T {1 pF, 2 us reset after a fast VDD12 step} 1440 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -150 0 0 {name=MPR1P l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -180 0 0 {name=l175 lab=VDD12}
C {lab_pin.sym} 1380 -150 0 0 {name=l176 lab=pr}
C {lab_pin.sym} 1420 -120 0 0 {name=l177 lab=por_b}
C {lab_pin.sym} 1420 -150 0 0 {name=l178 lab=VDD12}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -50 0 0 {name=MPR1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -80 0 0 {name=l179 lab=por_b}
C {lab_pin.sym} 1380 -50 0 0 {name=l180 lab=pr}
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
T {minimum 1.2 V inverters} 1460 130 0 0 0.2 0.2 {}
