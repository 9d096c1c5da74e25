v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -260 -60 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -260 -20 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -260 20 0 0 {name=p3 lab=pd}
C {devices/opin.sym} -260 60 0 0 {name=p4 lab=vpr}
C {devices/ipin.sym} -240 100 0 0 {name=p5 lab=vb_pr}
C {devices/ipin.sym} -240 140 0 0 {name=p6 lab=vcas}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=xld
l=0.13u
w=48u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N -20 0 -60 0 {lab=vb_pr}
C {devices/lab_pin.sym} -60 0 0 0 {name=l1 sig_type=std_logic lab=vb_pr}
N 20 -30 20 -60 {lab=vdd}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l2 sig_type=std_logic lab=vdd}
N 20 30 20 60 {lab=vpr}
C {devices/lab_pin.sym} 20 60 0 1 {name=l3 sig_type=std_logic lab=vpr}
N 20 0 120 0 {lab=vdd}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {short load: its low Early voltage holds the loop gain
down for damping at ss_cold; 48 um wide for flicker,
which still keeps the 200 pA overshoot near 3 % at ss_cold} -60 78 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 280 0 0 {name=xcas
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N -20 280 -60 280 {lab=vcas}
C {devices/lab_pin.sym} -60 280 0 0 {name=l5 sig_type=std_logic lab=vcas}
N 20 250 20 220 {lab=vpr}
C {devices/lab_pin.sym} 20 220 0 1 {name=l6 sig_type=std_logic lab=vpr}
N 20 310 20 340 {lab=x}
C {devices/lab_pin.sym} 20 340 0 1 {name=l7 sig_type=std_logic lab=x}
N 20 280 120 280 {lab=vss}
C {devices/lab_pin.sym} 120 280 0 1 {name=l8 sig_type=std_logic lab=vss}
T {cascode: loop gain from the load's Early voltage} -60 358 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=xamp1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N -20 560 -60 560 {lab=pd}
C {devices/lab_pin.sym} -60 560 0 0 {name=l9 sig_type=std_logic lab=pd}
N 20 530 20 500 {lab=x}
C {devices/lab_pin.sym} 20 500 0 1 {name=l10 sig_type=std_logic lab=x}
N 20 590 20 620 {lab=a1}
C {devices/lab_pin.sym} 20 620 0 1 {name=l11 sig_type=std_logic lab=a1}
N 20 560 120 560 {lab=vss}
C {devices/lab_pin.sym} 120 560 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 560 0 0 {name=xamp2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 340 560 300 560 {lab=pd}
C {devices/lab_pin.sym} 300 560 0 0 {name=l13 sig_type=std_logic lab=pd}
N 380 530 380 500 {lab=a1}
C {devices/lab_pin.sym} 380 500 0 1 {name=l14 sig_type=std_logic lab=a1}
N 380 590 380 620 {lab=a2}
C {devices/lab_pin.sym} 380 620 0 1 {name=l15 sig_type=std_logic lab=a2}
N 380 560 480 560 {lab=vss}
C {devices/lab_pin.sym} 480 560 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 560 0 0 {name=xamp3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 700 560 660 560 {lab=pd}
C {devices/lab_pin.sym} 660 560 0 0 {name=l17 sig_type=std_logic lab=pd}
N 740 530 740 500 {lab=a2}
C {devices/lab_pin.sym} 740 500 0 1 {name=l18 sig_type=std_logic lab=a2}
N 740 590 740 620 {lab=a3}
C {devices/lab_pin.sym} 740 620 0 1 {name=l19 sig_type=std_logic lab=a3}
N 740 560 840 560 {lab=vss}
C {devices/lab_pin.sym} 840 560 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 560 0 0 {name=xamp4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 1060 560 1020 560 {lab=pd}
C {devices/lab_pin.sym} 1020 560 0 0 {name=l21 sig_type=std_logic lab=pd}
N 1100 530 1100 500 {lab=a3}
C {devices/lab_pin.sym} 1100 500 0 1 {name=l22 sig_type=std_logic lab=a3}
N 1100 590 1100 620 {lab=a4}
C {devices/lab_pin.sym} 1100 620 0 1 {name=l23 sig_type=std_logic lab=a4}
N 1100 560 1200 560 {lab=vss}
C {devices/lab_pin.sym} 1200 560 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 560 0 0 {name=xamp5
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 1420 560 1380 560 {lab=pd}
C {devices/lab_pin.sym} 1380 560 0 0 {name=l25 sig_type=std_logic lab=pd}
N 1460 530 1460 500 {lab=a4}
C {devices/lab_pin.sym} 1460 500 0 1 {name=l26 sig_type=std_logic lab=a4}
N 1460 590 1460 620 {lab=a5}
C {devices/lab_pin.sym} 1460 620 0 1 {name=l27 sig_type=std_logic lab=a5}
N 1460 560 1560 560 {lab=vss}
C {devices/lab_pin.sym} 1560 560 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 560 0 0 {name=xamp6
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 1780 560 1740 560 {lab=pd}
C {devices/lab_pin.sym} 1740 560 0 0 {name=l29 sig_type=std_logic lab=pd}
N 1820 530 1820 500 {lab=a5}
C {devices/lab_pin.sym} 1820 500 0 1 {name=l30 sig_type=std_logic lab=a5}
N 1820 590 1820 620 {lab=vss}
C {devices/lab_pin.sym} 1820 620 0 1 {name=l31 sig_type=std_logic lab=vss}
N 1820 560 1920 560 {lab=vss}
C {devices/lab_pin.sym} 1920 560 0 1 {name=l32 sig_type=std_logic lab=vss}
T {amplifier as six minimum-length segments in series:
the halo's Vt lifts vpd to 0.45 V at ff_hot; no more gate,
which already leaks 2 pA out of pd at ff_hot} -60 638 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 840 0 0 {name=xfb1
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N -20 840 -60 840 {lab=vpr}
C {devices/lab_pin.sym} -60 840 0 0 {name=l33 sig_type=std_logic lab=vpr}
N 20 810 20 780 {lab=vdd}
C {devices/lab_pin.sym} 20 780 0 1 {name=l34 sig_type=std_logic lab=vdd}
N 20 870 20 900 {lab=f1}
C {devices/lab_pin.sym} 20 900 0 1 {name=l35 sig_type=std_logic lab=f1}
N 20 840 120 840 {lab=vss}
C {devices/lab_pin.sym} 120 840 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 840 0 0 {name=xfb2
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 340 840 300 840 {lab=vpr}
C {devices/lab_pin.sym} 300 840 0 0 {name=l37 sig_type=std_logic lab=vpr}
N 380 810 380 780 {lab=f1}
C {devices/lab_pin.sym} 380 780 0 1 {name=l38 sig_type=std_logic lab=f1}
N 380 870 380 900 {lab=f2}
C {devices/lab_pin.sym} 380 900 0 1 {name=l39 sig_type=std_logic lab=f2}
N 380 840 480 840 {lab=vss}
C {devices/lab_pin.sym} 480 840 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 840 0 0 {name=xfb3
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 700 840 660 840 {lab=vpr}
C {devices/lab_pin.sym} 660 840 0 0 {name=l41 sig_type=std_logic lab=vpr}
N 740 810 740 780 {lab=f2}
C {devices/lab_pin.sym} 740 780 0 1 {name=l42 sig_type=std_logic lab=f2}
N 740 870 740 900 {lab=f3}
C {devices/lab_pin.sym} 740 900 0 1 {name=l43 sig_type=std_logic lab=f3}
N 740 840 840 840 {lab=vss}
C {devices/lab_pin.sym} 840 840 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 840 0 0 {name=xfb4
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 1060 840 1020 840 {lab=vpr}
C {devices/lab_pin.sym} 1020 840 0 0 {name=l45 sig_type=std_logic lab=vpr}
N 1100 810 1100 780 {lab=f3}
C {devices/lab_pin.sym} 1100 780 0 1 {name=l46 sig_type=std_logic lab=f3}
N 1100 870 1100 900 {lab=f4}
C {devices/lab_pin.sym} 1100 900 0 1 {name=l47 sig_type=std_logic lab=f4}
N 1100 840 1200 840 {lab=vss}
C {devices/lab_pin.sym} 1200 840 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 840 0 0 {name=xfb5
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 1420 840 1380 840 {lab=vpr}
C {devices/lab_pin.sym} 1380 840 0 0 {name=l49 sig_type=std_logic lab=vpr}
N 1460 810 1460 780 {lab=f4}
C {devices/lab_pin.sym} 1460 780 0 1 {name=l50 sig_type=std_logic lab=f4}
N 1460 870 1460 900 {lab=f5}
C {devices/lab_pin.sym} 1460 900 0 1 {name=l51 sig_type=std_logic lab=f5}
N 1460 840 1560 840 {lab=vss}
C {devices/lab_pin.sym} 1560 840 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 840 0 0 {name=xfb6
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 1780 840 1740 840 {lab=vpr}
C {devices/lab_pin.sym} 1740 840 0 0 {name=l53 sig_type=std_logic lab=vpr}
N 1820 810 1820 780 {lab=f5}
C {devices/lab_pin.sym} 1820 780 0 1 {name=l54 sig_type=std_logic lab=f5}
N 1820 870 1820 900 {lab=f6}
C {devices/lab_pin.sym} 1820 900 0 1 {name=l55 sig_type=std_logic lab=f6}
N 1820 840 1920 840 {lab=vss}
C {devices/lab_pin.sym} 1920 840 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 840 0 0 {name=xfb7
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 2140 840 2100 840 {lab=vpr}
C {devices/lab_pin.sym} 2100 840 0 0 {name=l57 sig_type=std_logic lab=vpr}
N 2180 810 2180 780 {lab=f6}
C {devices/lab_pin.sym} 2180 780 0 1 {name=l58 sig_type=std_logic lab=f6}
N 2180 870 2180 900 {lab=f7}
C {devices/lab_pin.sym} 2180 900 0 1 {name=l59 sig_type=std_logic lab=f7}
N 2180 840 2280 840 {lab=vss}
C {devices/lab_pin.sym} 2280 840 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 840 0 0 {name=xfb8
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 2500 840 2460 840 {lab=vpr}
C {devices/lab_pin.sym} 2460 840 0 0 {name=l61 sig_type=std_logic lab=vpr}
N 2540 810 2540 780 {lab=f7}
C {devices/lab_pin.sym} 2540 780 0 1 {name=l62 sig_type=std_logic lab=f7}
N 2540 870 2540 900 {lab=f8}
C {devices/lab_pin.sym} 2540 900 0 1 {name=l63 sig_type=std_logic lab=f8}
N 2540 840 2640 840 {lab=vss}
C {devices/lab_pin.sym} 2640 840 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1090 0 0 {name=xfb9
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N -20 1090 -60 1090 {lab=vpr}
C {devices/lab_pin.sym} -60 1090 0 0 {name=l65 sig_type=std_logic lab=vpr}
N 20 1060 20 1030 {lab=f8}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l66 sig_type=std_logic lab=f8}
N 20 1120 20 1150 {lab=f9}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l67 sig_type=std_logic lab=f9}
N 20 1090 120 1090 {lab=vss}
C {devices/lab_pin.sym} 120 1090 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1090 0 0 {name=xfb10
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 340 1090 300 1090 {lab=vpr}
C {devices/lab_pin.sym} 300 1090 0 0 {name=l69 sig_type=std_logic lab=vpr}
N 380 1060 380 1030 {lab=f9}
C {devices/lab_pin.sym} 380 1030 0 1 {name=l70 sig_type=std_logic lab=f9}
N 380 1120 380 1150 {lab=f10}
C {devices/lab_pin.sym} 380 1150 0 1 {name=l71 sig_type=std_logic lab=f10}
N 380 1090 480 1090 {lab=vss}
C {devices/lab_pin.sym} 480 1090 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1090 0 0 {name=xfb11
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 700 1090 660 1090 {lab=vpr}
C {devices/lab_pin.sym} 660 1090 0 0 {name=l73 sig_type=std_logic lab=vpr}
N 740 1060 740 1030 {lab=f10}
C {devices/lab_pin.sym} 740 1030 0 1 {name=l74 sig_type=std_logic lab=f10}
N 740 1120 740 1150 {lab=f11}
C {devices/lab_pin.sym} 740 1150 0 1 {name=l75 sig_type=std_logic lab=f11}
N 740 1090 840 1090 {lab=vss}
C {devices/lab_pin.sym} 840 1090 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1090 0 0 {name=xfb12
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 1060 1090 1020 1090 {lab=vpr}
C {devices/lab_pin.sym} 1020 1090 0 0 {name=l77 sig_type=std_logic lab=vpr}
N 1100 1060 1100 1030 {lab=f11}
C {devices/lab_pin.sym} 1100 1030 0 1 {name=l78 sig_type=std_logic lab=f11}
N 1100 1120 1100 1150 {lab=f12}
C {devices/lab_pin.sym} 1100 1150 0 1 {name=l79 sig_type=std_logic lab=f12}
N 1100 1090 1200 1090 {lab=vss}
C {devices/lab_pin.sym} 1200 1090 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1090 0 0 {name=xfb13
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 1420 1090 1380 1090 {lab=vpr}
C {devices/lab_pin.sym} 1380 1090 0 0 {name=l81 sig_type=std_logic lab=vpr}
N 1460 1060 1460 1030 {lab=f12}
C {devices/lab_pin.sym} 1460 1030 0 1 {name=l82 sig_type=std_logic lab=f12}
N 1460 1120 1460 1150 {lab=f13}
C {devices/lab_pin.sym} 1460 1150 0 1 {name=l83 sig_type=std_logic lab=f13}
N 1460 1090 1560 1090 {lab=vss}
C {devices/lab_pin.sym} 1560 1090 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1090 0 0 {name=xfb14
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 1780 1090 1740 1090 {lab=vpr}
C {devices/lab_pin.sym} 1740 1090 0 0 {name=l85 sig_type=std_logic lab=vpr}
N 1820 1060 1820 1030 {lab=f13}
C {devices/lab_pin.sym} 1820 1030 0 1 {name=l86 sig_type=std_logic lab=f13}
N 1820 1120 1820 1150 {lab=f14}
C {devices/lab_pin.sym} 1820 1150 0 1 {name=l87 sig_type=std_logic lab=f14}
N 1820 1090 1920 1090 {lab=vss}
C {devices/lab_pin.sym} 1920 1090 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 1090 0 0 {name=xfb15
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 2140 1090 2100 1090 {lab=vpr}
C {devices/lab_pin.sym} 2100 1090 0 0 {name=l89 sig_type=std_logic lab=vpr}
N 2180 1060 2180 1030 {lab=f14}
C {devices/lab_pin.sym} 2180 1030 0 1 {name=l90 sig_type=std_logic lab=f14}
N 2180 1120 2180 1150 {lab=f15}
C {devices/lab_pin.sym} 2180 1150 0 1 {name=l91 sig_type=std_logic lab=f15}
N 2180 1090 2280 1090 {lab=vss}
C {devices/lab_pin.sym} 2280 1090 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 1090 0 0 {name=xfb16
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 2500 1090 2460 1090 {lab=vpr}
C {devices/lab_pin.sym} 2460 1090 0 0 {name=l93 sig_type=std_logic lab=vpr}
N 2540 1060 2540 1030 {lab=f15}
C {devices/lab_pin.sym} 2540 1030 0 1 {name=l94 sig_type=std_logic lab=f15}
N 2540 1120 2540 1150 {lab=pd}
C {devices/lab_pin.sym} 2540 1150 0 1 {name=l95 sig_type=std_logic lab=pd}
N 2540 1090 2640 1090 {lab=vss}
C {devices/lab_pin.sym} 2640 1090 0 1 {name=l96 sig_type=std_logic lab=vss}
T {feedback as sixteen minimum-length segments: the W/L of four
0.15 um ones, so Vgs(20 pA) stays positive at ff_hot, with
sixteen times their gate for flicker} -60 1418 0 0 0.25 0.25 {layer=8}
