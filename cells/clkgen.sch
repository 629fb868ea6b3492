v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Non-overlapping clock generator} 0 -560 0 0 0.6 0.6 {}
C {ipin.sym} 0 -440 0 0 {name=p1 lab=CLK}
C {ipin.sym} 0 -400 0 0 {name=p2 lab=PD}
C {iopin.sym} 0 -360 0 0 {name=p3 lab=VDD12}
C {iopin.sym} 0 -320 0 0 {name=p4 lab=VDD}
C {iopin.sym} 0 -280 0 0 {name=p5 lab=VSS}
C {ipin.sym} 0 -240 0 0 {name=p10 lab=sc_hold}
C {opin.sym} 400 -440 0 0 {name=p6 lab=phi1}
C {opin.sym} 400 -400 0 0 {name=p7 lab=phi2}
C {opin.sym} 400 -360 0 0 {name=p8 lab=pd_hv}
C {opin.sym} 400 -320 0 0 {name=p9 lab=pd_hv_n}
C {opin.sym} 400 -280 0 0 {name=p11 lab=clk_hv}
T {1.2 V clock gate} 20 0 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 150 0 0 {name=M1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 80 150 60 150 {lab=PD}
C {lab_pin.sym} 60 150 0 0 {name=l1 sig_type=std_logic lab=PD}
N 120 120 120 100 {lab=VDD12}
C {lab_pin.sym} 120 100 0 1 {name=l2 sig_type=std_logic lab=VDD12}
N 120 180 120 200 {lab=pd12_n}
C {lab_pin.sym} 120 200 0 1 {name=l3 sig_type=std_logic lab=pd12_n}
N 120 150 200 150 {lab=VDD12}
C {lab_pin.sym} 200 150 0 1 {name=l4 sig_type=std_logic lab=VDD12}
T {small, PD is static} 40 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 150 0 0 {name=M2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 440 150 420 150 {lab=PD}
C {lab_pin.sym} 420 150 0 0 {name=l5 sig_type=std_logic lab=PD}
N 480 120 480 100 {lab=pd12_n}
C {lab_pin.sym} 480 100 0 1 {name=l6 sig_type=std_logic lab=pd12_n}
N 480 180 480 200 {lab=VSS}
C {lab_pin.sym} 480 200 0 1 {name=l7 sig_type=std_logic lab=VSS}
N 480 150 560 150 {lab=VSS}
C {lab_pin.sym} 560 150 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {small, PD is static} 400 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 150 0 0 {name=M3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 800 150 780 150 {lab=CLK}
C {lab_pin.sym} 780 150 0 0 {name=l9 sig_type=std_logic lab=CLK}
N 840 120 840 100 {lab=VDD12}
C {lab_pin.sym} 840 100 0 1 {name=l10 sig_type=std_logic lab=VDD12}
N 840 180 840 200 {lab=clk12_n}
C {lab_pin.sym} 840 200 0 1 {name=l11 sig_type=std_logic lab=clk12_n}
N 840 150 920 150 {lab=VDD12}
C {lab_pin.sym} 920 150 0 1 {name=l12 sig_type=std_logic lab=VDD12}
T {wide P, trip near VDD12/2} 760 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 150 0 0 {name=M4
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 1160 150 1140 150 {lab=pd12_n}
C {lab_pin.sym} 1140 150 0 0 {name=l13 sig_type=std_logic lab=pd12_n}
N 1200 120 1200 100 {lab=VDD12}
C {lab_pin.sym} 1200 100 0 1 {name=l14 sig_type=std_logic lab=VDD12}
N 1200 180 1200 200 {lab=clk12_n}
C {lab_pin.sym} 1200 200 0 1 {name=l15 sig_type=std_logic lab=clk12_n}
N 1200 150 1280 150 {lab=VDD12}
C {lab_pin.sym} 1280 150 0 1 {name=l16 sig_type=std_logic lab=VDD12}
T {matches clock input P} 1120 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 150 0 0 {name=M5
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1520 150 1500 150 {lab=CLK}
C {lab_pin.sym} 1500 150 0 0 {name=l17 sig_type=std_logic lab=CLK}
N 1560 120 1560 100 {lab=clk12_n}
C {lab_pin.sym} 1560 100 0 1 {name=l18 sig_type=std_logic lab=clk12_n}
N 1560 180 1560 200 {lab=clk12_m}
C {lab_pin.sym} 1560 200 0 1 {name=l19 sig_type=std_logic lab=clk12_m}
N 1560 150 1640 150 {lab=VSS}
C {lab_pin.sym} 1640 150 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {stacked N, trip near VDD12/2} 1480 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 150 0 0 {name=M6
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 1880 150 1860 150 {lab=pd12_n}
C {lab_pin.sym} 1860 150 0 0 {name=l21 sig_type=std_logic lab=pd12_n}
N 1920 120 1920 100 {lab=clk12_m}
C {lab_pin.sym} 1920 100 0 1 {name=l22 sig_type=std_logic lab=clk12_m}
N 1920 180 1920 200 {lab=VSS}
C {lab_pin.sym} 1920 200 0 1 {name=l23 sig_type=std_logic lab=VSS}
N 1920 150 2000 150 {lab=VSS}
C {lab_pin.sym} 2000 150 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {stacked N, trip near VDD12/2} 1840 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 390 0 0 {name=M7
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 80 390 60 390 {lab=clk12_n}
C {lab_pin.sym} 60 390 0 0 {name=l25 sig_type=std_logic lab=clk12_n}
N 120 360 120 340 {lab=VDD12}
C {lab_pin.sym} 120 340 0 1 {name=l26 sig_type=std_logic lab=VDD12}
N 120 420 120 440 {lab=clk12}
C {lab_pin.sym} 120 440 0 1 {name=l27 sig_type=std_logic lab=clk12}
N 120 390 200 390 {lab=VDD12}
C {lab_pin.sym} 200 390 0 1 {name=l28 sig_type=std_logic lab=VDD12}
T {drives shifter input gate} 40 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 390 0 0 {name=M8
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 440 390 420 390 {lab=clk12_n}
C {lab_pin.sym} 420 390 0 0 {name=l29 sig_type=std_logic lab=clk12_n}
N 480 360 480 340 {lab=clk12}
C {lab_pin.sym} 480 340 0 1 {name=l30 sig_type=std_logic lab=clk12}
N 480 420 480 440 {lab=VSS}
C {lab_pin.sym} 480 440 0 1 {name=l31 sig_type=std_logic lab=VSS}
N 480 390 560 390 {lab=VSS}
C {lab_pin.sym} 560 390 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {drives shifter input gate} 400 460 0 0 0.2 0.2 {}
T {Clock level shifter} 20 690 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 840 0 0 {name=M9
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 80 840 60 840 {lab=clk12}
C {lab_pin.sym} 60 840 0 0 {name=l33 sig_type=std_logic lab=clk12}
N 120 810 120 790 {lab=clk_hv_n}
C {lab_pin.sym} 120 790 0 1 {name=l34 sig_type=std_logic lab=clk_hv_n}
N 120 870 120 890 {lab=ls_foot}
C {lab_pin.sym} 120 890 0 1 {name=l35 sig_type=std_logic lab=ls_foot}
N 120 840 200 840 {lab=VSS}
C {lab_pin.sym} 200 840 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {wide, beats P at 1.08 V gate} 40 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 840 0 0 {name=M10
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 440 840 420 840 {lab=clk12_n}
C {lab_pin.sym} 420 840 0 0 {name=l37 sig_type=std_logic lab=clk12_n}
N 480 810 480 790 {lab=clk_hv}
C {lab_pin.sym} 480 790 0 1 {name=l38 sig_type=std_logic lab=clk_hv}
N 480 870 480 890 {lab=ls_foot}
C {lab_pin.sym} 480 890 0 1 {name=l39 sig_type=std_logic lab=ls_foot}
N 480 840 560 840 {lab=VSS}
C {lab_pin.sym} 560 840 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {wide, beats P at 1.08 V gate} 400 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 840 0 0 {name=M11
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 800 840 780 840 {lab=pd_hv_n}
C {lab_pin.sym} 780 840 0 0 {name=l41 sig_type=std_logic lab=pd_hv_n}
N 840 810 840 790 {lab=ls_foot}
C {lab_pin.sym} 840 790 0 1 {name=l42 sig_type=std_logic lab=ls_foot}
N 840 870 840 890 {lab=VSS}
C {lab_pin.sym} 840 890 0 1 {name=l43 sig_type=std_logic lab=VSS}
N 840 840 920 840 {lab=VSS}
C {lab_pin.sym} 920 840 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {shared footer, off in power-down} 760 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 840 0 0 {name=M12
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1160 840 1140 840 {lab=clk_hv}
C {lab_pin.sym} 1140 840 0 0 {name=l45 sig_type=std_logic lab=clk_hv}
N 1200 810 1200 790 {lab=VDD}
C {lab_pin.sym} 1200 790 0 1 {name=l46 sig_type=std_logic lab=VDD}
N 1200 870 1200 890 {lab=clk_hv_n}
C {lab_pin.sym} 1200 890 0 1 {name=l47 sig_type=std_logic lab=clk_hv_n}
N 1200 840 1280 840 {lab=VDD}
C {lab_pin.sym} 1280 840 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {long L, weak against input N} 1120 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1540 840 0 0 {name=M13
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1520 840 1500 840 {lab=clk_hv_n}
C {lab_pin.sym} 1500 840 0 0 {name=l49 sig_type=std_logic lab=clk_hv_n}
N 1560 810 1560 790 {lab=VDD}
C {lab_pin.sym} 1560 790 0 1 {name=l50 sig_type=std_logic lab=VDD}
N 1560 870 1560 890 {lab=clk_hv}
C {lab_pin.sym} 1560 890 0 1 {name=l51 sig_type=std_logic lab=clk_hv}
N 1560 840 1640 840 {lab=VDD}
C {lab_pin.sym} 1640 840 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {long L, weak against input N} 1480 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 840 0 0 {name=M14
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1880 840 1860 840 {lab=pd_hv}
C {lab_pin.sym} 1860 840 0 0 {name=l53 sig_type=std_logic lab=pd_hv}
N 1920 810 1920 790 {lab=clk_hv}
C {lab_pin.sym} 1920 790 0 1 {name=l54 sig_type=std_logic lab=clk_hv}
N 1920 870 1920 890 {lab=VSS}
C {lab_pin.sym} 1920 890 0 1 {name=l55 sig_type=std_logic lab=VSS}
N 1920 840 2000 840 {lab=VSS}
C {lab_pin.sym} 2000 840 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {holds clock low in power-down} 1840 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1080 0 0 {name=M15
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 80 1080 60 1080 {lab=VSS}
C {lab_pin.sym} 60 1080 0 0 {name=l57 sig_type=std_logic lab=VSS}
N 120 1050 120 1030 {lab=clk_hv_n}
C {lab_pin.sym} 120 1030 0 1 {name=l58 sig_type=std_logic lab=clk_hv_n}
N 120 1110 120 1130 {lab=VSS}
C {lab_pin.sym} 120 1130 0 1 {name=l59 sig_type=std_logic lab=VSS}
N 120 1080 200 1080 {lab=VSS}
C {lab_pin.sym} 200 1080 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {dummy, balances hold device} 40 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 1080 0 0 {name=M16
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 440 1080 420 1080 {lab=clk_hv}
C {lab_pin.sym} 420 1080 0 0 {name=l61 sig_type=std_logic lab=clk_hv}
N 480 1050 480 1030 {lab=VDD}
C {lab_pin.sym} 480 1030 0 1 {name=l62 sig_type=std_logic lab=VDD}
N 480 1110 480 1130 {lab=VDD}
C {lab_pin.sym} 480 1130 0 1 {name=l63 sig_type=std_logic lab=VDD}
N 480 1080 560 1080 {lab=VDD}
C {lab_pin.sym} 560 1080 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {dummy, balances NOR input on clk_hv_n} 400 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 1080 0 0 {name=M17
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 800 1080 780 1080 {lab=clk_hv}
C {lab_pin.sym} 780 1080 0 0 {name=l65 sig_type=std_logic lab=clk_hv}
N 840 1050 840 1030 {lab=VSS}
C {lab_pin.sym} 840 1030 0 1 {name=l66 sig_type=std_logic lab=VSS}
N 840 1110 840 1130 {lab=VSS}
C {lab_pin.sym} 840 1130 0 1 {name=l67 sig_type=std_logic lab=VSS}
N 840 1080 920 1080 {lab=VSS}
C {lab_pin.sym} 920 1080 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {dummy, balances NOR input on clk_hv_n} 760 1150 0 0 0.2 0.2 {}
T {Set ramp} 20 1380 0 0 0.5 0.5 {}
C {sg13g2_pr/cap_cpara.sym} 3300 1080 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
N 3300 1050 3300 1030 {lab=phi1}
C {lab_pin.sym} 3300 1030 0 1 {name=l217 sig_type=std_logic lab=phi1}
N 3300 1110 3300 1130 {lab=VSS}
C {lab_pin.sym} 3300 1130 0 1 {name=l218 sig_type=std_logic lab=VSS}
T {wire to switches} 3240 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3300 1770 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
N 3300 1740 3300 1720 {lab=phi2}
C {lab_pin.sym} 3300 1720 0 1 {name=l259 sig_type=std_logic lab=phi2}
N 3300 1800 3300 1820 {lab=VSS}
C {lab_pin.sym} 3300 1820 0 1 {name=l260 sig_type=std_logic lab=VSS}
T {wire to switches} 3240 1840 0 0 0.2 0.2 {}
T {Power-down level shifter} 2480 2070 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2560 2220 0 0 {name=M65
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2540 2220 2520 2220 {lab=PD}
C {lab_pin.sym} 2520 2220 0 0 {name=l261 sig_type=std_logic lab=PD}
N 2580 2190 2580 2170 {lab=pd_ls_n}
C {lab_pin.sym} 2580 2170 0 1 {name=l262 sig_type=std_logic lab=pd_ls_n}
N 2580 2250 2580 2270 {lab=VSS}
C {lab_pin.sym} 2580 2270 0 1 {name=l263 sig_type=std_logic lab=VSS}
N 2580 2220 2660 2220 {lab=VSS}
C {lab_pin.sym} 2660 2220 0 1 {name=l264 sig_type=std_logic lab=VSS}
T {beats P at 1.08 V gate} 2500 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2920 2220 0 0 {name=M66
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2900 2220 2880 2220 {lab=pd12_n}
C {lab_pin.sym} 2880 2220 0 0 {name=l265 sig_type=std_logic lab=pd12_n}
N 2940 2190 2940 2170 {lab=pd_ls}
C {lab_pin.sym} 2940 2170 0 1 {name=l266 sig_type=std_logic lab=pd_ls}
N 2940 2250 2940 2270 {lab=VSS}
C {lab_pin.sym} 2940 2270 0 1 {name=l267 sig_type=std_logic lab=VSS}
N 2940 2220 3020 2220 {lab=VSS}
C {lab_pin.sym} 3020 2220 0 1 {name=l268 sig_type=std_logic lab=VSS}
T {beats P at 1.08 V gate} 2860 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3280 2220 0 0 {name=M67
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 3260 2220 3240 2220 {lab=pd_ls}
C {lab_pin.sym} 3240 2220 0 0 {name=l269 sig_type=std_logic lab=pd_ls}
N 3300 2190 3300 2170 {lab=VDD}
C {lab_pin.sym} 3300 2170 0 1 {name=l270 sig_type=std_logic lab=VDD}
N 3300 2250 3300 2270 {lab=pd_ls_n}
C {lab_pin.sym} 3300 2270 0 1 {name=l271 sig_type=std_logic lab=pd_ls_n}
N 3300 2220 3380 2220 {lab=VDD}
C {lab_pin.sym} 3380 2220 0 1 {name=l272 sig_type=std_logic lab=VDD}
T {long L, weak against input N} 3220 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3640 2220 0 0 {name=M68
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 3620 2220 3600 2220 {lab=pd_ls_n}
C {lab_pin.sym} 3600 2220 0 0 {name=l273 sig_type=std_logic lab=pd_ls_n}
N 3660 2190 3660 2170 {lab=VDD}
C {lab_pin.sym} 3660 2170 0 1 {name=l274 sig_type=std_logic lab=VDD}
N 3660 2250 3660 2270 {lab=pd_ls}
C {lab_pin.sym} 3660 2270 0 1 {name=l275 sig_type=std_logic lab=pd_ls}
N 3660 2220 3740 2220 {lab=VDD}
C {lab_pin.sym} 3740 2220 0 1 {name=l276 sig_type=std_logic lab=VDD}
T {long L, weak against input N} 3580 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 2220 0 0 {name=M69
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3980 2220 3960 2220 {lab=vdd12_low}
C {lab_pin.sym} 3960 2220 0 0 {name=l277 sig_type=std_logic lab=vdd12_low}
N 4020 2190 4020 2170 {lab=pd_ls_n}
C {lab_pin.sym} 4020 2170 0 1 {name=l278 sig_type=std_logic lab=pd_ls_n}
N 4020 2250 4020 2270 {lab=VSS}
C {lab_pin.sym} 4020 2270 0 1 {name=l279 sig_type=std_logic lab=VSS}
N 4020 2220 4100 2220 {lab=VSS}
C {lab_pin.sym} 4100 2220 0 1 {name=l280 sig_type=std_logic lab=VSS}
T {forces power-down state} 3940 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4360 2220 0 0 {name=M70
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 4340 2220 4320 2220 {lab=pd_ls_n}
C {lab_pin.sym} 4320 2220 0 0 {name=l281 sig_type=std_logic lab=pd_ls_n}
N 4380 2190 4380 2170 {lab=VDD}
C {lab_pin.sym} 4380 2170 0 1 {name=l282 sig_type=std_logic lab=VDD}
N 4380 2250 4380 2270 {lab=pd_hv}
C {lab_pin.sym} 4380 2270 0 1 {name=l283 sig_type=std_logic lab=pd_hv}
N 4380 2220 4460 2220 {lab=VDD}
C {lab_pin.sym} 4460 2220 0 1 {name=l284 sig_type=std_logic lab=VDD}
T {drives gates and port} 4300 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2560 2460 0 0 {name=M71
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2540 2460 2520 2460 {lab=pd_ls_n}
C {lab_pin.sym} 2520 2460 0 0 {name=l285 sig_type=std_logic lab=pd_ls_n}
N 2580 2430 2580 2410 {lab=pd_hv}
C {lab_pin.sym} 2580 2410 0 1 {name=l286 sig_type=std_logic lab=pd_hv}
N 2580 2490 2580 2510 {lab=VSS}
C {lab_pin.sym} 2580 2510 0 1 {name=l287 sig_type=std_logic lab=VSS}
N 2580 2460 2660 2460 {lab=VSS}
C {lab_pin.sym} 2660 2460 0 1 {name=l288 sig_type=std_logic lab=VSS}
T {drives gates and port} 2500 2530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2920 2460 0 0 {name=M72
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2900 2460 2880 2460 {lab=pd_hv}
C {lab_pin.sym} 2880 2460 0 0 {name=l289 sig_type=std_logic lab=pd_hv}
N 2940 2430 2940 2410 {lab=VDD}
C {lab_pin.sym} 2940 2410 0 1 {name=l290 sig_type=std_logic lab=VDD}
N 2940 2490 2940 2510 {lab=pd_hv_n}
C {lab_pin.sym} 2940 2510 0 1 {name=l291 sig_type=std_logic lab=pd_hv_n}
N 2940 2460 3020 2460 {lab=VDD}
C {lab_pin.sym} 3020 2460 0 1 {name=l292 sig_type=std_logic lab=VDD}
T {drives gates and port} 2860 2530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3280 2460 0 0 {name=M73
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 3260 2460 3240 2460 {lab=pd_hv}
C {lab_pin.sym} 3240 2460 0 0 {name=l293 sig_type=std_logic lab=pd_hv}
N 3300 2430 3300 2410 {lab=pd_hv_n}
C {lab_pin.sym} 3300 2410 0 1 {name=l294 sig_type=std_logic lab=pd_hv_n}
N 3300 2490 3300 2510 {lab=VSS}
C {lab_pin.sym} 3300 2510 0 1 {name=l295 sig_type=std_logic lab=VSS}
N 3300 2460 3380 2460 {lab=VSS}
C {lab_pin.sym} 3380 2460 0 1 {name=l296 sig_type=std_logic lab=VSS}
T {drives gates and port} 3220 2530 0 0 0.2 0.2 {}
T {VDD12 detector} 2480 2760 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2560 2910 0 0 {name=M74
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2540 2910 2520 2910 {lab=VDD12}
C {lab_pin.sym} 2520 2910 0 0 {name=l297 sig_type=std_logic lab=VDD12}
N 2580 2880 2580 2860 {lab=vdd12_low}
C {lab_pin.sym} 2580 2860 0 1 {name=l298 sig_type=std_logic lab=vdd12_low}
N 2580 2940 2580 2960 {lab=det_m}
C {lab_pin.sym} 2580 2960 0 1 {name=l299 sig_type=std_logic lab=det_m}
N 2580 2910 2660 2910 {lab=VSS}
C {lab_pin.sym} 2660 2910 0 1 {name=l300 sig_type=std_logic lab=VSS}
T {stacked long N, trip near 0.7 V} 2500 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2920 2910 0 0 {name=M75
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2900 2910 2880 2910 {lab=VDD12}
C {lab_pin.sym} 2880 2910 0 0 {name=l301 sig_type=std_logic lab=VDD12}
N 2940 2880 2940 2860 {lab=det_m}
C {lab_pin.sym} 2940 2860 0 1 {name=l302 sig_type=std_logic lab=det_m}
N 2940 2940 2940 2960 {lab=VSS}
C {lab_pin.sym} 2940 2960 0 1 {name=l303 sig_type=std_logic lab=VSS}
N 2940 2910 3020 2910 {lab=VSS}
C {lab_pin.sym} 3020 2910 0 1 {name=l304 sig_type=std_logic lab=VSS}
T {stacked long N, trip near 0.7 V} 2860 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3280 2910 0 0 {name=M76
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 3260 2910 3240 2910 {lab=VDD}
C {lab_pin.sym} 3240 2910 0 0 {name=l305 sig_type=std_logic lab=VDD}
N 3300 2880 3300 2860 {lab=VDD}
C {lab_pin.sym} 3300 2860 0 1 {name=l306 sig_type=std_logic lab=VDD}
N 3300 2940 3300 2960 {lab=vdd12_low}
C {lab_pin.sym} 3300 2960 0 1 {name=l307 sig_type=std_logic lab=vdd12_low}
N 3300 2910 3380 2910 {lab=VDD}
C {lab_pin.sym} 3380 2910 0 1 {name=l308 sig_type=std_logic lab=VDD}
T {leakage pull-up, unique state at 0 V} 3220 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3640 2910 0 0 {name=M77
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 3620 2910 3600 2910 {lab=pd_hv}
C {lab_pin.sym} 3600 2910 0 0 {name=l309 sig_type=std_logic lab=pd_hv}
N 3660 2880 3660 2860 {lab=VDD}
C {lab_pin.sym} 3660 2860 0 1 {name=l310 sig_type=std_logic lab=VDD}
N 3660 2940 3660 2960 {lab=det_en}
C {lab_pin.sym} 3660 2960 0 1 {name=l311 sig_type=std_logic lab=det_en}
N 3660 2910 3740 2910 {lab=VDD}
C {lab_pin.sym} 3740 2910 0 1 {name=l312 sig_type=std_logic lab=VDD}
T {min size, pull-up on while running} 3580 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 2910 0 0 {name=M78
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 3980 2910 3960 2910 {lab=vdd12_ok}
C {lab_pin.sym} 3960 2910 0 0 {name=l313 sig_type=std_logic lab=vdd12_ok}
N 4020 2880 4020 2860 {lab=VDD}
C {lab_pin.sym} 4020 2860 0 1 {name=l314 sig_type=std_logic lab=VDD}
N 4020 2940 4020 2960 {lab=det_en}
C {lab_pin.sym} 4020 2960 0 1 {name=l315 sig_type=std_logic lab=det_en}
N 4020 2910 4100 2910 {lab=VDD}
C {lab_pin.sym} 4100 2910 0 1 {name=l316 sig_type=std_logic lab=VDD}
T {min size, pull-up on while VDD12 low} 3940 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4360 2910 0 0 {name=M79
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 4340 2910 4320 2910 {lab=VDD12}
C {lab_pin.sym} 4320 2910 0 0 {name=l317 sig_type=std_logic lab=VDD12}
N 4380 2880 4380 2860 {lab=det_en}
C {lab_pin.sym} 4380 2860 0 1 {name=l318 sig_type=std_logic lab=det_en}
N 4380 2940 4380 2960 {lab=det_lim1}
C {lab_pin.sym} 4380 2960 0 1 {name=l319 sig_type=std_logic lab=det_lim1}
N 4380 2910 4460 2910 {lab=VDD}
C {lab_pin.sym} 4460 2910 0 1 {name=l320 sig_type=std_logic lab=VDD}
T {long L, pull-up below 0.1 uA} 4300 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2560 3150 0 0 {name=M80
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2540 3150 2520 3150 {lab=VDD12}
C {lab_pin.sym} 2520 3150 0 0 {name=l321 sig_type=std_logic lab=VDD12}
N 2580 3120 2580 3100 {lab=det_lim1}
C {lab_pin.sym} 2580 3100 0 1 {name=l322 sig_type=std_logic lab=det_lim1}
N 2580 3180 2580 3200 {lab=det_lim2}
C {lab_pin.sym} 2580 3200 0 1 {name=l323 sig_type=std_logic lab=det_lim2}
N 2580 3150 2660 3150 {lab=VDD}
C {lab_pin.sym} 2660 3150 0 1 {name=l324 sig_type=std_logic lab=VDD}
T {long L, pull-up below 0.1 uA} 2500 3220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2920 3150 0 0 {name=M81
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2900 3150 2880 3150 {lab=VDD12}
C {lab_pin.sym} 2880 3150 0 0 {name=l325 sig_type=std_logic lab=VDD12}
N 2940 3120 2940 3100 {lab=det_lim2}
C {lab_pin.sym} 2940 3100 0 1 {name=l326 sig_type=std_logic lab=det_lim2}
N 2940 3180 2940 3200 {lab=det_lim3}
C {lab_pin.sym} 2940 3200 0 1 {name=l327 sig_type=std_logic lab=det_lim3}
N 2940 3150 3020 3150 {lab=VDD}
C {lab_pin.sym} 3020 3150 0 1 {name=l328 sig_type=std_logic lab=VDD}
T {long L, pull-up below 0.1 uA} 2860 3220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3280 3150 0 0 {name=M82
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 3260 3150 3240 3150 {lab=VDD12}
C {lab_pin.sym} 3240 3150 0 0 {name=l329 sig_type=std_logic lab=VDD12}
N 3300 3120 3300 3100 {lab=det_lim3}
C {lab_pin.sym} 3300 3100 0 1 {name=l330 sig_type=std_logic lab=det_lim3}
N 3300 3180 3300 3200 {lab=det_lim4}
C {lab_pin.sym} 3300 3200 0 1 {name=l331 sig_type=std_logic lab=det_lim4}
N 3300 3150 3380 3150 {lab=VDD}
C {lab_pin.sym} 3380 3150 0 1 {name=l332 sig_type=std_logic lab=VDD}
T {long L, pull-up below 0.1 uA} 3220 3220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3640 3150 0 0 {name=M83
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 3620 3150 3600 3150 {lab=VDD12}
C {lab_pin.sym} 3600 3150 0 0 {name=l333 sig_type=std_logic lab=VDD12}
N 3660 3120 3660 3100 {lab=det_lim4}
C {lab_pin.sym} 3660 3100 0 1 {name=l334 sig_type=std_logic lab=det_lim4}
N 3660 3180 3660 3200 {lab=det_lim5}
C {lab_pin.sym} 3660 3200 0 1 {name=l335 sig_type=std_logic lab=det_lim5}
N 3660 3150 3740 3150 {lab=VDD}
C {lab_pin.sym} 3740 3150 0 1 {name=l336 sig_type=std_logic lab=VDD}
T {long L, pull-up below 0.1 uA} 3580 3220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 3150 0 0 {name=M84
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 3980 3150 3960 3150 {lab=VDD12}
C {lab_pin.sym} 3960 3150 0 0 {name=l337 sig_type=std_logic lab=VDD12}
N 4020 3120 4020 3100 {lab=det_lim5}
C {lab_pin.sym} 4020 3100 0 1 {name=l338 sig_type=std_logic lab=det_lim5}
N 4020 3180 4020 3200 {lab=det_lim6}
C {lab_pin.sym} 4020 3200 0 1 {name=l339 sig_type=std_logic lab=det_lim6}
N 4020 3150 4100 3150 {lab=VDD}
C {lab_pin.sym} 4100 3150 0 1 {name=l340 sig_type=std_logic lab=VDD}
T {long L, pull-up below 0.1 uA} 3940 3220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4360 3150 0 0 {name=M85
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 4340 3150 4320 3150 {lab=VDD12}
C {lab_pin.sym} 4320 3150 0 0 {name=l341 sig_type=std_logic lab=VDD12}
N 4380 3120 4380 3100 {lab=det_lim6}
C {lab_pin.sym} 4380 3100 0 1 {name=l342 sig_type=std_logic lab=det_lim6}
N 4380 3180 4380 3200 {lab=det_lim7}
C {lab_pin.sym} 4380 3200 0 1 {name=l343 sig_type=std_logic lab=det_lim7}
N 4380 3150 4460 3150 {lab=VDD}
C {lab_pin.sym} 4460 3150 0 1 {name=l344 sig_type=std_logic lab=VDD}
T {long L, pull-up below 0.1 uA} 4300 3220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2560 3390 0 0 {name=M86
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2540 3390 2520 3390 {lab=VDD12}
C {lab_pin.sym} 2520 3390 0 0 {name=l345 sig_type=std_logic lab=VDD12}
N 2580 3360 2580 3340 {lab=det_lim7}
C {lab_pin.sym} 2580 3340 0 1 {name=l346 sig_type=std_logic lab=det_lim7}
N 2580 3420 2580 3440 {lab=det_lim8}
C {lab_pin.sym} 2580 3440 0 1 {name=l347 sig_type=std_logic lab=det_lim8}
N 2580 3390 2660 3390 {lab=VDD}
C {lab_pin.sym} 2660 3390 0 1 {name=l348 sig_type=std_logic lab=VDD}
T {long L, pull-up below 0.1 uA} 2500 3460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2920 3390 0 0 {name=M87
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2900 3390 2880 3390 {lab=VDD12}
C {lab_pin.sym} 2880 3390 0 0 {name=l349 sig_type=std_logic lab=VDD12}
N 2940 3360 2940 3340 {lab=det_lim8}
C {lab_pin.sym} 2940 3340 0 1 {name=l350 sig_type=std_logic lab=det_lim8}
N 2940 3420 2940 3440 {lab=det_lim9}
C {lab_pin.sym} 2940 3440 0 1 {name=l351 sig_type=std_logic lab=det_lim9}
N 2940 3390 3020 3390 {lab=VDD}
C {lab_pin.sym} 3020 3390 0 1 {name=l352 sig_type=std_logic lab=VDD}
T {long L, pull-up below 0.1 uA} 2860 3460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3280 3390 0 0 {name=M88
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 3260 3390 3240 3390 {lab=VDD12}
C {lab_pin.sym} 3240 3390 0 0 {name=l353 sig_type=std_logic lab=VDD12}
N 3300 3360 3300 3340 {lab=det_lim9}
C {lab_pin.sym} 3300 3340 0 1 {name=l354 sig_type=std_logic lab=det_lim9}
N 3300 3420 3300 3440 {lab=det_lim10}
C {lab_pin.sym} 3300 3440 0 1 {name=l355 sig_type=std_logic lab=det_lim10}
N 3300 3390 3380 3390 {lab=VDD}
C {lab_pin.sym} 3380 3390 0 1 {name=l356 sig_type=std_logic lab=VDD}
T {long L, pull-up below 0.1 uA} 3220 3460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3640 3390 0 0 {name=M89
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 3620 3390 3600 3390 {lab=VDD12}
C {lab_pin.sym} 3600 3390 0 0 {name=l357 sig_type=std_logic lab=VDD12}
N 3660 3360 3660 3340 {lab=det_lim10}
C {lab_pin.sym} 3660 3340 0 1 {name=l358 sig_type=std_logic lab=det_lim10}
N 3660 3420 3660 3440 {lab=det_lim11}
C {lab_pin.sym} 3660 3440 0 1 {name=l359 sig_type=std_logic lab=det_lim11}
N 3660 3390 3740 3390 {lab=VDD}
C {lab_pin.sym} 3740 3390 0 1 {name=l360 sig_type=std_logic lab=VDD}
T {long L, pull-up below 0.1 uA} 3580 3460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 3390 0 0 {name=M90
l=10u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 3980 3390 3960 3390 {lab=VDD12}
C {lab_pin.sym} 3960 3390 0 0 {name=l361 sig_type=std_logic lab=VDD12}
N 4020 3360 4020 3340 {lab=det_lim11}
C {lab_pin.sym} 4020 3340 0 1 {name=l362 sig_type=std_logic lab=det_lim11}
N 4020 3420 4020 3440 {lab=vdd12_low}
C {lab_pin.sym} 4020 3440 0 1 {name=l363 sig_type=std_logic lab=vdd12_low}
N 4020 3390 4100 3390 {lab=VDD}
C {lab_pin.sym} 4100 3390 0 1 {name=l364 sig_type=std_logic lab=VDD}
T {long L, pull-up below 0.1 uA} 3940 3460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4360 3390 0 0 {name=M91
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 4340 3390 4320 3390 {lab=vdd12_low}
C {lab_pin.sym} 4320 3390 0 0 {name=l365 sig_type=std_logic lab=vdd12_low}
N 4380 3360 4380 3340 {lab=VDD}
C {lab_pin.sym} 4380 3340 0 1 {name=l366 sig_type=std_logic lab=VDD}
N 4380 3420 4380 3440 {lab=vdd12_ok}
C {lab_pin.sym} 4380 3440 0 1 {name=l367 sig_type=std_logic lab=vdd12_ok}
N 4380 3390 4460 3390 {lab=VDD}
C {lab_pin.sym} 4460 3390 0 1 {name=l368 sig_type=std_logic lab=VDD}
T {min size} 4300 3460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2560 3630 0 0 {name=M92
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2540 3630 2520 3630 {lab=vdd12_low}
C {lab_pin.sym} 2520 3630 0 0 {name=l369 sig_type=std_logic lab=vdd12_low}
N 2580 3600 2580 3580 {lab=vdd12_ok}
C {lab_pin.sym} 2580 3580 0 1 {name=l370 sig_type=std_logic lab=vdd12_ok}
N 2580 3660 2580 3680 {lab=VSS}
C {lab_pin.sym} 2580 3680 0 1 {name=l371 sig_type=std_logic lab=VSS}
N 2580 3630 2660 3630 {lab=VSS}
C {lab_pin.sym} 2660 3630 0 1 {name=l372 sig_type=std_logic lab=VSS}
T {min size} 2500 3700 0 0 0.2 0.2 {}

T {phi1 open and phi2 closed in power-down and while sc_hold is high} 5000 -200 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5000 0 0 0 {name=M93 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 -30 0 0 {name=l400 lab=VDD}
C {lab_pin.sym} 4980 0 0 0 {name=l401 lab=pd_hv}
C {lab_pin.sym} 5020 30 0 0 {name=l402 lab=run_m}
C {lab_pin.sym} 5020 0 0 0 {name=l403 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 5000 100 0 0 {name=M94 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 70 0 0 {name=l404 lab=run_m}
C {lab_pin.sym} 4980 100 0 0 {name=l405 lab=sc_hold}
C {lab_pin.sym} 5020 130 0 0 {name=l406 lab=phi_run}
C {lab_pin.sym} 5020 100 0 0 {name=l407 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 5000 200 0 0 {name=M95 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 170 0 0 {name=l408 lab=phi_run}
C {lab_pin.sym} 4980 200 0 0 {name=l409 lab=pd_hv}
C {lab_pin.sym} 5020 230 0 0 {name=l410 lab=VSS}
C {lab_pin.sym} 5020 200 0 0 {name=l411 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 5000 300 0 0 {name=M96 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 270 0 0 {name=l412 lab=phi_run}
C {lab_pin.sym} 4980 300 0 0 {name=l413 lab=sc_hold}
C {lab_pin.sym} 5020 330 0 0 {name=l414 lab=VSS}
C {lab_pin.sym} 5020 300 0 0 {name=l415 lab=VSS}
T {min size NOR, static input to the phi1 NAND} 5060 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5000 400 0 0 {name=M97 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 370 0 0 {name=l416 lab=VDD}
C {lab_pin.sym} 4980 400 0 0 {name=l417 lab=phi_run}
C {lab_pin.sym} 5020 430 0 0 {name=l418 lab=phi_stop}
C {lab_pin.sym} 5020 400 0 0 {name=l419 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 5000 500 0 0 {name=M98 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 470 0 0 {name=l420 lab=phi_stop}
C {lab_pin.sym} 4980 500 0 0 {name=l421 lab=phi_run}
C {lab_pin.sym} 5020 530 0 0 {name=l422 lab=VSS}
C {lab_pin.sym} 5020 500 0 0 {name=l423 lab=VSS}
T {min size inverter, stops clk_on and so holds phi2 high} 5060 480 0 0 0.2 0.2 {}
T {Phase generator: two equal pairs of slow inverters delay the clock, so both edges of phi1 move together} 20 1380 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1500 0 0 {name=MX1 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1470 0 0 {name=lx1 lab=VDD}
C {lab_pin.sym} 80 1500 0 0 {name=lx2 lab=clk_hv_n}
C {lab_pin.sym} 120 1530 0 0 {name=lx3 lab=x_m}
C {lab_pin.sym} 120 1500 0 0 {name=lx4 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1600 0 0 {name=MX2 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1570 0 0 {name=lx5 lab=x_m}
C {lab_pin.sym} 80 1600 0 0 {name=lx6 lab=phi_stop}
C {lab_pin.sym} 120 1630 0 0 {name=lx7 lab=x}
C {lab_pin.sym} 120 1600 0 0 {name=lx8 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1700 0 0 {name=MX3 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1670 0 0 {name=lx9 lab=x}
C {lab_pin.sym} 80 1700 0 0 {name=lx10 lab=clk_hv_n}
C {lab_pin.sym} 120 1730 0 0 {name=lx11 lab=VSS}
C {lab_pin.sym} 120 1700 0 0 {name=lx12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1800 0 0 {name=MX4 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1770 0 0 {name=lx13 lab=x}
C {lab_pin.sym} 80 1800 0 0 {name=lx14 lab=phi_stop}
C {lab_pin.sym} 120 1830 0 0 {name=lx15 lab=VSS}
C {lab_pin.sym} 120 1800 0 0 {name=lx16 lab=VSS}
T {NOR, the gated clock x is low in power-down and while sc_hold is high} 160 1480 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 600 1500 0 0 {name=MA1P l=10u w=0.75u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1470 0 0 {name=la1 lab=VDD}
C {lab_pin.sym} 580 1500 0 0 {name=la2 lab=x}
C {lab_pin.sym} 620 1530 0 0 {name=la3 lab=a1}
C {lab_pin.sym} 620 1500 0 0 {name=la4 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1600 0 0 {name=MA1N l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1570 0 0 {name=la5 lab=a1}
C {lab_pin.sym} 580 1600 0 0 {name=la6 lab=x}
C {lab_pin.sym} 620 1630 0 0 {name=la7 lab=VSS}
C {lab_pin.sym} 620 1600 0 0 {name=la8 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 700 1700 0 0 {name=CA1 model=cap_cmim w=4.4e-6 l=4.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 1670 0 0 {name=la9 lab=a1}
C {lab_pin.sym} 700 1730 0 0 {name=la10 lab=VSS}
T {slow stage: 0.75/10 and 0.3/10 into 30 fF, about 8 ns each way} 660 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1850 0 0 {name=MA2P l=10u w=0.75u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1820 0 0 {name=la11 lab=VDD}
C {lab_pin.sym} 580 1850 0 0 {name=la12 lab=a1s}
C {lab_pin.sym} 620 1880 0 0 {name=la13 lab=a2}
C {lab_pin.sym} 620 1850 0 0 {name=la14 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1950 0 0 {name=MA2N l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1920 0 0 {name=la15 lab=a2}
C {lab_pin.sym} 580 1950 0 0 {name=la16 lab=a1s}
C {lab_pin.sym} 620 1980 0 0 {name=la17 lab=VSS}
C {lab_pin.sym} 620 1950 0 0 {name=la18 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 700 2050 0 0 {name=CA2 model=cap_cmim w=4.4e-6 l=4.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 2020 0 0 {name=la19 lab=a2}
C {lab_pin.sym} 700 2080 0 0 {name=la20 lab=VSS}
T {equal to the first slow stage, so the pair adds the same delay to both edges} 660 1830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 1500 0 0 {name=MA3P l=2u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1470 0 0 {name=la21 lab=VDD}
C {lab_pin.sym} 1080 1500 0 0 {name=la22 lab=a2}
C {lab_pin.sym} 1120 1530 0 0 {name=la23 lab=a3}
C {lab_pin.sym} 1120 1500 0 0 {name=la24 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 1600 0 0 {name=MA3N l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1570 0 0 {name=la25 lab=a3}
C {lab_pin.sym} 1080 1600 0 0 {name=la26 lab=a2}
C {lab_pin.sym} 1120 1630 0 0 {name=la27 lab=VSS}
C {lab_pin.sym} 1120 1600 0 0 {name=la28 lab=VSS}
T {squares the slow edge, L = 2 um limits the crossover current} 1160 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 1850 0 0 {name=MA4P l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1820 0 0 {name=la29 lab=VDD}
C {lab_pin.sym} 1080 1850 0 0 {name=la30 lab=a3}
C {lab_pin.sym} 1120 1880 0 0 {name=la31 lab=phi1}
C {lab_pin.sym} 1120 1850 0 0 {name=la32 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 1950 0 0 {name=MA4N l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1920 0 0 {name=la33 lab=phi1}
C {lab_pin.sym} 1080 1950 0 0 {name=la34 lab=a3}
C {lab_pin.sym} 1120 1980 0 0 {name=la35 lab=VSS}
C {lab_pin.sym} 1120 1950 0 0 {name=la36 lab=VSS}
T {phi1 driver, 1 ns edges into the switch gates} 1160 1830 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1500 0 0 {name=MB1P l=10u w=0.75u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 0 {name=lb1 lab=VDD}
C {lab_pin.sym} 1580 1500 0 0 {name=lb2 lab=phi1}
C {lab_pin.sym} 1620 1530 0 0 {name=lb3 lab=b1}
C {lab_pin.sym} 1620 1500 0 0 {name=lb4 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1600 0 0 {name=MB1N l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1570 0 0 {name=lb5 lab=b1}
C {lab_pin.sym} 1580 1600 0 0 {name=lb6 lab=phi1}
C {lab_pin.sym} 1620 1630 0 0 {name=lb7 lab=VSS}
C {lab_pin.sym} 1620 1600 0 0 {name=lb8 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1700 1700 0 0 {name=CB1 model=cap_cmim w=4.4e-6 l=4.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 1670 0 0 {name=lb9 lab=b1}
C {lab_pin.sym} 1700 1730 0 0 {name=lb10 lab=VSS}
T {second gap: slow, square, slow, square gives late, phi1 delayed} 1660 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1850 0 0 {name=MB2P l=10u w=0.75u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1820 0 0 {name=lb11 lab=VDD}
C {lab_pin.sym} 1580 1850 0 0 {name=lb12 lab=b1s}
C {lab_pin.sym} 1620 1880 0 0 {name=lb13 lab=b2}
C {lab_pin.sym} 1620 1850 0 0 {name=lb14 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1950 0 0 {name=MB2N l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1920 0 0 {name=lb15 lab=b2}
C {lab_pin.sym} 1580 1950 0 0 {name=lb16 lab=b1s}
C {lab_pin.sym} 1620 1980 0 0 {name=lb17 lab=VSS}
C {lab_pin.sym} 1620 1950 0 0 {name=lb18 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1700 2050 0 0 {name=CB2 model=cap_cmim w=4.4e-6 l=4.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 2020 0 0 {name=lb19 lab=b2}
C {lab_pin.sym} 1700 2080 0 0 {name=lb20 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1500 0 0 {name=MB3P l=2u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1470 0 0 {name=lb21 lab=VDD}
C {lab_pin.sym} 2080 1500 0 0 {name=lb22 lab=b2}
C {lab_pin.sym} 2120 1530 0 0 {name=lb23 lab=late}
C {lab_pin.sym} 2120 1500 0 0 {name=lb24 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1600 0 0 {name=MB3N l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1570 0 0 {name=lb25 lab=late}
C {lab_pin.sym} 2080 1600 0 0 {name=lb26 lab=b2}
C {lab_pin.sym} 2120 1630 0 0 {name=lb27 lab=VSS}
C {lab_pin.sym} 2120 1600 0 0 {name=lb28 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 2250 0 0 {name=MQ1 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2220 0 0 {name=lq1 lab=VDD}
C {lab_pin.sym} 80 2250 0 0 {name=lq2 lab=x}
C {lab_pin.sym} 120 2280 0 0 {name=lq3 lab=q_m}
C {lab_pin.sym} 120 2250 0 0 {name=lq4 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 2350 0 0 {name=MQ2 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2320 0 0 {name=lq5 lab=q_m}
C {lab_pin.sym} 80 2350 0 0 {name=lq6 lab=late}
C {lab_pin.sym} 120 2380 0 0 {name=lq7 lab=p2q}
C {lab_pin.sym} 120 2350 0 0 {name=lq8 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 2450 0 0 {name=MQ3 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2420 0 0 {name=lq9 lab=p2q}
C {lab_pin.sym} 80 2450 0 0 {name=lq10 lab=x}
C {lab_pin.sym} 120 2480 0 0 {name=lq11 lab=VSS}
C {lab_pin.sym} 120 2450 0 0 {name=lq12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 2550 0 0 {name=MQ4 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2520 0 0 {name=lq13 lab=p2q}
C {lab_pin.sym} 80 2550 0 0 {name=lq14 lab=late}
C {lab_pin.sym} 120 2580 0 0 {name=lq15 lab=VSS}
C {lab_pin.sym} 120 2550 0 0 {name=lq16 lab=VSS}
T {phi2 = NOR(x, late): it falls with the clock, ahead of phi1, and rises only after phi1 has been low for a gap} 160 2230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 2250 0 0 {name=MQ5 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2220 0 0 {name=lq17 lab=VDD}
C {lab_pin.sym} 580 2250 0 0 {name=lq18 lab=p2q}
C {lab_pin.sym} 620 2280 0 0 {name=lq19 lab=p2q_n}
C {lab_pin.sym} 620 2250 0 0 {name=lq20 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2350 0 0 {name=MQ6 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2320 0 0 {name=lq21 lab=p2q_n}
C {lab_pin.sym} 580 2350 0 0 {name=lq22 lab=p2q}
C {lab_pin.sym} 620 2380 0 0 {name=lq23 lab=VSS}
C {lab_pin.sym} 620 2350 0 0 {name=lq24 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 2250 0 0 {name=MQ7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 2220 0 0 {name=lq25 lab=VDD}
C {lab_pin.sym} 1080 2250 0 0 {name=lq26 lab=p2q_n}
C {lab_pin.sym} 1120 2280 0 0 {name=lq27 lab=phi2}
C {lab_pin.sym} 1120 2250 0 0 {name=lq28 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 2350 0 0 {name=MQ8 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 2320 0 0 {name=lq29 lab=phi2}
C {lab_pin.sym} 1080 2350 0 0 {name=lq30 lab=p2q_n}
C {lab_pin.sym} 1120 2380 0 0 {name=lq31 lab=VSS}
C {lab_pin.sym} 1120 2350 0 0 {name=lq32 lab=VSS}
T {phi2 buffer and driver} 1160 2230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 2650 0 0 {name=MF1P l=2u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2620 0 0 {name=lf1 lab=VDD}
C {lab_pin.sym} 580 2650 0 0 {name=lf2 lab=a1}
C {lab_pin.sym} 620 2680 0 0 {name=lf3 lab=a1b}
C {lab_pin.sym} 620 2650 0 0 {name=lf4 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2750 0 0 {name=MF1N l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2720 0 0 {name=lf5 lab=a1b}
C {lab_pin.sym} 580 2750 0 0 {name=lf6 lab=a1}
C {lab_pin.sym} 620 2780 0 0 {name=lf7 lab=VSS}
C {lab_pin.sym} 620 2750 0 0 {name=lf8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 2850 0 0 {name=MF2P l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2820 0 0 {name=lf9 lab=VDD}
C {lab_pin.sym} 580 2850 0 0 {name=lf10 lab=a1b}
C {lab_pin.sym} 620 2880 0 0 {name=lf11 lab=a1s}
C {lab_pin.sym} 620 2850 0 0 {name=lf12 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2950 0 0 {name=MF2N l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2920 0 0 {name=lf13 lab=a1s}
C {lab_pin.sym} 580 2950 0 0 {name=lf14 lab=a1b}
C {lab_pin.sym} 620 2980 0 0 {name=lf15 lab=VSS}
C {lab_pin.sym} 620 2950 0 0 {name=lf16 lab=VSS}
T {squaring pair, so the second slow stage sees the same sharp edge both ways} 660 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 2650 0 0 {name=MF3P l=2u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2620 0 0 {name=lf17 lab=VDD}
C {lab_pin.sym} 1580 2650 0 0 {name=lf18 lab=b1}
C {lab_pin.sym} 1620 2680 0 0 {name=lf19 lab=b1s}
C {lab_pin.sym} 1620 2650 0 0 {name=lf20 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 2750 0 0 {name=MF3N l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2720 0 0 {name=lf21 lab=b1s}
C {lab_pin.sym} 1580 2750 0 0 {name=lf22 lab=b1}
C {lab_pin.sym} 1620 2780 0 0 {name=lf23 lab=VSS}
C {lab_pin.sym} 1620 2750 0 0 {name=lf24 lab=VSS}
T {squares the first gap stage} 1660 2630 0 0 0.2 0.2 {}
T {Wiring of the fast internal nets, estimates; they also keep each regenerative node from being a bare transistor junction} 3000 2400 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 3000 2550 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3000 2520 0 0 {name=lw0a lab=clk12}
C {lab_pin.sym} 3000 2580 0 0 {name=lw0b lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3200 2550 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3200 2520 0 0 {name=lw1a lab=clk12_n}
C {lab_pin.sym} 3200 2580 0 0 {name=lw1b lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3400 2550 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3400 2520 0 0 {name=lw2a lab=clk_hv}
C {lab_pin.sym} 3400 2580 0 0 {name=lw2b lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3600 2550 0 0 {name=CW6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3600 2520 0 0 {name=lw3a lab=clk_hv_n}
C {lab_pin.sym} 3600 2580 0 0 {name=lw3b lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3800 2550 0 0 {name=CW7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 3800 2520 0 0 {name=lw4a lab=ls_foot}
C {lab_pin.sym} 3800 2580 0 0 {name=lw4b lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4000 2550 0 0 {name=CW8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 4000 2520 0 0 {name=lw5a lab=pd_ls}
C {lab_pin.sym} 4000 2580 0 0 {name=lw5b lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4200 2550 0 0 {name=CW9 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 4200 2520 0 0 {name=lw6a lab=pd_ls_n}
C {lab_pin.sym} 4200 2580 0 0 {name=lw6b lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4400 2550 0 0 {name=CW10 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 4400 2520 0 0 {name=lw7a lab=x}
C {lab_pin.sym} 4400 2580 0 0 {name=lw7b lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4600 2550 0 0 {name=CW11 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 4600 2520 0 0 {name=lw8a lab=a1s}
C {lab_pin.sym} 4600 2580 0 0 {name=lw8b lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4800 2550 0 0 {name=CW12 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 4800 2520 0 0 {name=lw9a lab=b1s}
C {lab_pin.sym} 4800 2580 0 0 {name=lw9b lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 5000 2550 0 0 {name=CW13 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 5000 2520 0 0 {name=lw10a lab=late}
C {lab_pin.sym} 5000 2580 0 0 {name=lw10b lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 5200 2550 0 0 {name=CW14 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 5200 2520 0 0 {name=lw11a lab=p2q}
C {lab_pin.sym} 5200 2580 0 0 {name=lw11b lab=VSS}
T {Nodes of the limiter chain, 1 fF of wiring each; bare series junctions there stopped transients with "timestep too small"} 3000 2640 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 3000 2750 0 0 {name=CL1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3000 2720 0 0 {name=lwd0a lab=det_lim1}
C {lab_pin.sym} 3000 2780 0 0 {name=lwd0b lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3200 2750 0 0 {name=CL2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3200 2720 0 0 {name=lwd1a lab=det_lim2}
C {lab_pin.sym} 3200 2780 0 0 {name=lwd1b lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3400 2750 0 0 {name=CL3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3400 2720 0 0 {name=lwd2a lab=det_lim3}
C {lab_pin.sym} 3400 2780 0 0 {name=lwd2b lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3600 2750 0 0 {name=CL4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3600 2720 0 0 {name=lwd3a lab=det_lim4}
C {lab_pin.sym} 3600 2780 0 0 {name=lwd3b lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 3800 2750 0 0 {name=CL5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 3800 2720 0 0 {name=lwd4a lab=det_lim5}
C {lab_pin.sym} 3800 2780 0 0 {name=lwd4b lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4000 2750 0 0 {name=CL6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 4000 2720 0 0 {name=lwd5a lab=det_lim6}
C {lab_pin.sym} 4000 2780 0 0 {name=lwd5b lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4200 2750 0 0 {name=CL7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 4200 2720 0 0 {name=lwd6a lab=det_lim7}
C {lab_pin.sym} 4200 2780 0 0 {name=lwd6b lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4400 2750 0 0 {name=CL8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 4400 2720 0 0 {name=lwd7a lab=det_lim8}
C {lab_pin.sym} 4400 2780 0 0 {name=lwd7b lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4600 2750 0 0 {name=CL9 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 4600 2720 0 0 {name=lwd8a lab=det_lim9}
C {lab_pin.sym} 4600 2780 0 0 {name=lwd8b lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 4800 2750 0 0 {name=CL10 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 4800 2720 0 0 {name=lwd9a lab=det_lim10}
C {lab_pin.sym} 4800 2780 0 0 {name=lwd9b lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 5000 2750 0 0 {name=CL11 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 5000 2720 0 0 {name=lwd10a lab=det_lim11}
C {lab_pin.sym} 5000 2780 0 0 {name=lwd10b lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 5200 2750 0 0 {name=CL12 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 5200 2720 0 0 {name=lwd11a lab=det_en}
C {lab_pin.sym} 5200 2780 0 0 {name=lwd11b lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 5400 2750 0 0 {name=CL13 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 5400 2720 0 0 {name=lwd12a lab=det_m}
C {lab_pin.sym} 5400 2780 0 0 {name=lwd12b lab=VSS}
