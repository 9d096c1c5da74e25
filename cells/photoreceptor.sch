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
w=4u
ng=1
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
down for damping at ss_cold; 4 um wide for flicker} -60 78 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=xcas
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N -20 250 -60 250 {lab=vcas}
C {devices/lab_pin.sym} -60 250 0 0 {name=l5 sig_type=std_logic lab=vcas}
N 20 220 20 190 {lab=vpr}
C {devices/lab_pin.sym} 20 190 0 1 {name=l6 sig_type=std_logic lab=vpr}
N 20 280 20 310 {lab=x}
C {devices/lab_pin.sym} 20 310 0 1 {name=l7 sig_type=std_logic lab=x}
N 20 250 120 250 {lab=vss}
C {devices/lab_pin.sym} 120 250 0 1 {name=l8 sig_type=std_logic lab=vss}
T {cascode: loop gain from the load's Early voltage} -60 328 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=xamp1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N -20 500 -60 500 {lab=pd}
C {devices/lab_pin.sym} -60 500 0 0 {name=l9 sig_type=std_logic lab=pd}
N 20 470 20 440 {lab=x}
C {devices/lab_pin.sym} 20 440 0 1 {name=l10 sig_type=std_logic lab=x}
N 20 530 20 560 {lab=a1}
C {devices/lab_pin.sym} 20 560 0 1 {name=l11 sig_type=std_logic lab=a1}
N 20 500 120 500 {lab=vss}
C {devices/lab_pin.sym} 120 500 0 1 {name=l12 sig_type=std_logic lab=vss}
T {amplifier as six minimum-length segments in series:
the halo's Vt lifts vpd to 0.45 V at ff_hot, 0.78 um2 of gate for flicker} -60 578 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 500 0 0 {name=xamp2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 340 500 300 500 {lab=pd}
C {devices/lab_pin.sym} 300 500 0 0 {name=l13 sig_type=std_logic lab=pd}
N 380 470 380 440 {lab=a1}
C {devices/lab_pin.sym} 380 440 0 1 {name=l14 sig_type=std_logic lab=a1}
N 380 530 380 560 {lab=a2}
C {devices/lab_pin.sym} 380 560 0 1 {name=l15 sig_type=std_logic lab=a2}
N 380 500 480 500 {lab=vss}
C {devices/lab_pin.sym} 480 500 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 500 0 0 {name=xamp3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 700 500 660 500 {lab=pd}
C {devices/lab_pin.sym} 660 500 0 0 {name=l17 sig_type=std_logic lab=pd}
N 740 470 740 440 {lab=a2}
C {devices/lab_pin.sym} 740 440 0 1 {name=l18 sig_type=std_logic lab=a2}
N 740 530 740 560 {lab=a3}
C {devices/lab_pin.sym} 740 560 0 1 {name=l19 sig_type=std_logic lab=a3}
N 740 500 840 500 {lab=vss}
C {devices/lab_pin.sym} 840 500 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 500 0 0 {name=xamp4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 1060 500 1020 500 {lab=pd}
C {devices/lab_pin.sym} 1020 500 0 0 {name=l21 sig_type=std_logic lab=pd}
N 1100 470 1100 440 {lab=a3}
C {devices/lab_pin.sym} 1100 440 0 1 {name=l22 sig_type=std_logic lab=a3}
N 1100 530 1100 560 {lab=a4}
C {devices/lab_pin.sym} 1100 560 0 1 {name=l23 sig_type=std_logic lab=a4}
N 1100 500 1200 500 {lab=vss}
C {devices/lab_pin.sym} 1200 500 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 500 0 0 {name=xamp5
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 1420 500 1380 500 {lab=pd}
C {devices/lab_pin.sym} 1380 500 0 0 {name=l25 sig_type=std_logic lab=pd}
N 1460 470 1460 440 {lab=a4}
C {devices/lab_pin.sym} 1460 440 0 1 {name=l26 sig_type=std_logic lab=a4}
N 1460 530 1460 560 {lab=a5}
C {devices/lab_pin.sym} 1460 560 0 1 {name=l27 sig_type=std_logic lab=a5}
N 1460 500 1560 500 {lab=vss}
C {devices/lab_pin.sym} 1560 500 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 500 0 0 {name=xamp6
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 1780 500 1740 500 {lab=pd}
C {devices/lab_pin.sym} 1740 500 0 0 {name=l29 sig_type=std_logic lab=pd}
N 1820 470 1820 440 {lab=a5}
C {devices/lab_pin.sym} 1820 440 0 1 {name=l30 sig_type=std_logic lab=a5}
N 1820 530 1820 560 {lab=vss}
C {devices/lab_pin.sym} 1820 560 0 1 {name=l31 sig_type=std_logic lab=vss}
N 1820 500 1920 500 {lab=vss}
C {devices/lab_pin.sym} 1920 500 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=xfb1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N -20 750 -60 750 {lab=vpr}
C {devices/lab_pin.sym} -60 750 0 0 {name=l33 sig_type=std_logic lab=vpr}
N 20 720 20 690 {lab=vdd}
C {devices/lab_pin.sym} 20 690 0 1 {name=l34 sig_type=std_logic lab=vdd}
N 20 780 20 810 {lab=f1}
C {devices/lab_pin.sym} 20 810 0 1 {name=l35 sig_type=std_logic lab=f1}
N 20 750 120 750 {lab=vss}
C {devices/lab_pin.sym} 120 750 0 1 {name=l36 sig_type=std_logic lab=vss}
T {feedback as four minimum-length segments: least leakage,
so Vgs(20 pA) stays positive at ff_hot; 4x the gate for flicker} -60 828 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 750 0 0 {name=xfb2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 340 750 300 750 {lab=vpr}
C {devices/lab_pin.sym} 300 750 0 0 {name=l37 sig_type=std_logic lab=vpr}
N 380 720 380 690 {lab=f1}
C {devices/lab_pin.sym} 380 690 0 1 {name=l38 sig_type=std_logic lab=f1}
N 380 780 380 810 {lab=f2}
C {devices/lab_pin.sym} 380 810 0 1 {name=l39 sig_type=std_logic lab=f2}
N 380 750 480 750 {lab=vss}
C {devices/lab_pin.sym} 480 750 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 750 0 0 {name=xfb3
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 700 750 660 750 {lab=vpr}
C {devices/lab_pin.sym} 660 750 0 0 {name=l41 sig_type=std_logic lab=vpr}
N 740 720 740 690 {lab=f2}
C {devices/lab_pin.sym} 740 690 0 1 {name=l42 sig_type=std_logic lab=f2}
N 740 780 740 810 {lab=f3}
C {devices/lab_pin.sym} 740 810 0 1 {name=l43 sig_type=std_logic lab=f3}
N 740 750 840 750 {lab=vss}
C {devices/lab_pin.sym} 840 750 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 750 0 0 {name=xfb4
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 1060 750 1020 750 {lab=vpr}
C {devices/lab_pin.sym} 1020 750 0 0 {name=l45 sig_type=std_logic lab=vpr}
N 1100 720 1100 690 {lab=f3}
C {devices/lab_pin.sym} 1100 690 0 1 {name=l46 sig_type=std_logic lab=f3}
N 1100 780 1100 810 {lab=pd}
C {devices/lab_pin.sym} 1100 810 0 1 {name=l47 sig_type=std_logic lab=pd}
N 1100 750 1200 750 {lab=vss}
C {devices/lab_pin.sym} 1200 750 0 1 {name=l48 sig_type=std_logic lab=vss}
T {estimated route capacitance} -60 930 0 0 0.3 0.3 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 0 1020 0 0 {name=cw_x
model=cparasitic
C=1f
}
N 0 990 0 960 {lab=x}
C {devices/lab_pin.sym} 0 960 0 1 {name=l49 sig_type=std_logic lab=x}
N 0 1050 0 1080 {lab=vss}
C {devices/lab_pin.sym} 0 1080 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 150 1020 0 0 {name=cw_vpr
model=cparasitic
C=1f
}
N 150 990 150 960 {lab=vpr}
C {devices/lab_pin.sym} 150 960 0 1 {name=l51 sig_type=std_logic lab=vpr}
N 150 1050 150 1080 {lab=vss}
C {devices/lab_pin.sym} 150 1080 0 1 {name=l52 sig_type=std_logic lab=vss}
