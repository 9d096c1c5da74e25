v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -260 -60 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -260 -20 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -240 20 0 0 {name=p3 lab=vpr}
C {devices/opin.sym} -260 60 0 0 {name=p4 lab=vpre}
C {devices/ipin.sym} -240 100 0 0 {name=p5 lab=vs}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=xd1
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N -20 0 -60 0 {lab=n1}
C {devices/lab_pin.sym} -60 0 0 0 {name=l1 sig_type=std_logic lab=n1}
N 20 -30 20 -60 {lab=vdd}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l2 sig_type=std_logic lab=vdd}
N 20 30 20 60 {lab=n1}
C {devices/lab_pin.sym} 20 60 0 1 {name=l3 sig_type=std_logic lab=n1}
N 20 0 120 0 {lab=vdd}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {diode, well at its own source: short for a low kp (gain near 2),
8 um wide for a low V_stack at ss_cold and for flicker; wider
leaves it too little Vsd at ff_hot and the gain drops} -60 78 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 280 0 0 {name=xd2
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N -20 280 -60 280 {lab=vpre}
C {devices/lab_pin.sym} -60 280 0 0 {name=l5 sig_type=std_logic lab=vpre}
N 20 250 20 220 {lab=n1}
C {devices/lab_pin.sym} 20 220 0 1 {name=l6 sig_type=std_logic lab=n1}
N 20 310 20 340 {lab=vpre}
C {devices/lab_pin.sym} 20 340 0 1 {name=l7 sig_type=std_logic lab=vpre}
N 20 280 120 280 {lab=n1}
C {devices/lab_pin.sym} 120 280 0 1 {name=l8 sig_type=std_logic lab=n1}
T {diode, well at its own source: short for a low kp (gain near 2),
8 um wide for a low V_stack at ss_cold and for flicker; wider
leaves it too little Vsd at ff_hot and the gain drops} -60 358 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=xpre1
l=0.13u
w=2.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N -20 560 -60 560 {lab=vpr}
C {devices/lab_pin.sym} -60 560 0 0 {name=l9 sig_type=std_logic lab=vpr}
N 20 530 20 500 {lab=vpre}
C {devices/lab_pin.sym} 20 500 0 1 {name=l10 sig_type=std_logic lab=vpre}
N 20 590 20 620 {lab=s1}
C {devices/lab_pin.sym} 20 620 0 1 {name=l11 sig_type=std_logic lab=s1}
N 20 560 120 560 {lab=vss}
C {devices/lab_pin.sym} 120 560 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 560 0 0 {name=xpre2
l=0.13u
w=2.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 340 560 300 560 {lab=vpr}
C {devices/lab_pin.sym} 300 560 0 0 {name=l13 sig_type=std_logic lab=vpr}
N 380 530 380 500 {lab=s1}
C {devices/lab_pin.sym} 380 500 0 1 {name=l14 sig_type=std_logic lab=s1}
N 380 590 380 620 {lab=s2}
C {devices/lab_pin.sym} 380 620 0 1 {name=l15 sig_type=std_logic lab=s2}
N 380 560 480 560 {lab=vss}
C {devices/lab_pin.sym} 480 560 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 560 0 0 {name=xpre3
l=0.13u
w=2.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 700 560 660 560 {lab=vpr}
C {devices/lab_pin.sym} 660 560 0 0 {name=l17 sig_type=std_logic lab=vpr}
N 740 530 740 500 {lab=s2}
C {devices/lab_pin.sym} 740 500 0 1 {name=l18 sig_type=std_logic lab=s2}
N 740 590 740 620 {lab=s3}
C {devices/lab_pin.sym} 740 620 0 1 {name=l19 sig_type=std_logic lab=s3}
N 740 560 840 560 {lab=vss}
C {devices/lab_pin.sym} 840 560 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 560 0 0 {name=xpre4
l=0.13u
w=2.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 1060 560 1020 560 {lab=vpr}
C {devices/lab_pin.sym} 1020 560 0 0 {name=l21 sig_type=std_logic lab=vpr}
N 1100 530 1100 500 {lab=s3}
C {devices/lab_pin.sym} 1100 500 0 1 {name=l22 sig_type=std_logic lab=s3}
N 1100 590 1100 620 {lab=s4}
C {devices/lab_pin.sym} 1100 620 0 1 {name=l23 sig_type=std_logic lab=s4}
N 1100 560 1200 560 {lab=vss}
C {devices/lab_pin.sym} 1200 560 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 560 0 0 {name=xpre5
l=0.13u
w=2.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 1420 560 1380 560 {lab=vpr}
C {devices/lab_pin.sym} 1380 560 0 0 {name=l25 sig_type=std_logic lab=vpr}
N 1460 530 1460 500 {lab=s4}
C {devices/lab_pin.sym} 1460 500 0 1 {name=l26 sig_type=std_logic lab=s4}
N 1460 590 1460 620 {lab=s5}
C {devices/lab_pin.sym} 1460 620 0 1 {name=l27 sig_type=std_logic lab=s5}
N 1460 560 1560 560 {lab=vss}
C {devices/lab_pin.sym} 1560 560 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 560 0 0 {name=xpre6
l=0.13u
w=2.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 1780 560 1740 560 {lab=vpr}
C {devices/lab_pin.sym} 1740 560 0 0 {name=l29 sig_type=std_logic lab=vpr}
N 1820 530 1820 500 {lab=s5}
C {devices/lab_pin.sym} 1820 500 0 1 {name=l30 sig_type=std_logic lab=s5}
N 1820 590 1820 620 {lab=s6}
C {devices/lab_pin.sym} 1820 620 0 1 {name=l31 sig_type=std_logic lab=s6}
N 1820 560 1920 560 {lab=vss}
C {devices/lab_pin.sym} 1920 560 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 560 0 0 {name=xpre7
l=0.13u
w=2.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 2140 560 2100 560 {lab=vpr}
C {devices/lab_pin.sym} 2100 560 0 0 {name=l33 sig_type=std_logic lab=vpr}
N 2180 530 2180 500 {lab=s6}
C {devices/lab_pin.sym} 2180 500 0 1 {name=l34 sig_type=std_logic lab=s6}
N 2180 590 2180 620 {lab=s7}
C {devices/lab_pin.sym} 2180 620 0 1 {name=l35 sig_type=std_logic lab=s7}
N 2180 560 2280 560 {lab=vss}
C {devices/lab_pin.sym} 2280 560 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 560 0 0 {name=xpre8
l=0.13u
w=2.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 2500 560 2460 560 {lab=vpr}
C {devices/lab_pin.sym} 2460 560 0 0 {name=l37 sig_type=std_logic lab=vpr}
N 2540 530 2540 500 {lab=s7}
C {devices/lab_pin.sym} 2540 500 0 1 {name=l38 sig_type=std_logic lab=s7}
N 2540 590 2540 620 {lab=vs}
C {devices/lab_pin.sym} 2540 620 0 1 {name=l39 sig_type=std_logic lab=vs}
N 2540 560 2640 560 {lab=vss}
C {devices/lab_pin.sym} 2640 560 0 1 {name=l40 sig_type=std_logic lab=vss}
T {common source as eight minimum-length segments: the halo's Vt
puts Vs low, for Vds >= 100 mV at ss_cold; 2.4 um wide to stay weakly
inverted (kn near 0.7) at the ff_hot current that the diodes need} -60 638 0 0 0.25 0.25 {layer=8}
