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
w=2u
ng=1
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
T {diode, well at its own source: short for a low kp (gain near 2
at ff_hot too), wide for a low V_stack at ss_cold} -60 78 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=xd2
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N -20 250 -60 250 {lab=vpre}
C {devices/lab_pin.sym} -60 250 0 0 {name=l5 sig_type=std_logic lab=vpre}
N 20 220 20 190 {lab=n1}
C {devices/lab_pin.sym} 20 190 0 1 {name=l6 sig_type=std_logic lab=n1}
N 20 280 20 310 {lab=vpre}
C {devices/lab_pin.sym} 20 310 0 1 {name=l7 sig_type=std_logic lab=vpre}
N 20 250 120 250 {lab=n1}
C {devices/lab_pin.sym} 120 250 0 1 {name=l8 sig_type=std_logic lab=n1}
T {diode, well at its own source: short for a low kp (gain near 2
at ff_hot too), wide for a low V_stack at ss_cold} -60 328 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=xpre1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N -20 500 -60 500 {lab=vpr}
C {devices/lab_pin.sym} -60 500 0 0 {name=l9 sig_type=std_logic lab=vpr}
N 20 470 20 440 {lab=vpre}
C {devices/lab_pin.sym} 20 440 0 1 {name=l10 sig_type=std_logic lab=vpre}
N 20 530 20 560 {lab=s1}
C {devices/lab_pin.sym} 20 560 0 1 {name=l11 sig_type=std_logic lab=s1}
N 20 500 120 500 {lab=vss}
C {devices/lab_pin.sym} 120 500 0 1 {name=l12 sig_type=std_logic lab=vss}
T {common source as four minimum-length segments:
the halo's Vt puts Vs low, for Vds >= 100 mV at ss_cold} -60 578 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 500 0 0 {name=xpre2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 340 500 300 500 {lab=vpr}
C {devices/lab_pin.sym} 300 500 0 0 {name=l13 sig_type=std_logic lab=vpr}
N 380 470 380 440 {lab=s1}
C {devices/lab_pin.sym} 380 440 0 1 {name=l14 sig_type=std_logic lab=s1}
N 380 530 380 560 {lab=s2}
C {devices/lab_pin.sym} 380 560 0 1 {name=l15 sig_type=std_logic lab=s2}
N 380 500 480 500 {lab=vss}
C {devices/lab_pin.sym} 480 500 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 500 0 0 {name=xpre3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 700 500 660 500 {lab=vpr}
C {devices/lab_pin.sym} 660 500 0 0 {name=l17 sig_type=std_logic lab=vpr}
N 740 470 740 440 {lab=s2}
C {devices/lab_pin.sym} 740 440 0 1 {name=l18 sig_type=std_logic lab=s2}
N 740 530 740 560 {lab=s3}
C {devices/lab_pin.sym} 740 560 0 1 {name=l19 sig_type=std_logic lab=s3}
N 740 500 840 500 {lab=vss}
C {devices/lab_pin.sym} 840 500 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 500 0 0 {name=xpre4
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 1060 500 1020 500 {lab=vpr}
C {devices/lab_pin.sym} 1020 500 0 0 {name=l21 sig_type=std_logic lab=vpr}
N 1100 470 1100 440 {lab=s3}
C {devices/lab_pin.sym} 1100 440 0 1 {name=l22 sig_type=std_logic lab=s3}
N 1100 530 1100 560 {lab=vs}
C {devices/lab_pin.sym} 1100 560 0 1 {name=l23 sig_type=std_logic lab=vs}
N 1100 500 1200 500 {lab=vss}
C {devices/lab_pin.sym} 1200 500 0 1 {name=l24 sig_type=std_logic lab=vss}
T {estimated route capacitance} -60 680 0 0 0.3 0.3 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 0 770 0 0 {name=cw_n1
model=cparasitic
C=1f
}
N 0 740 0 710 {lab=n1}
C {devices/lab_pin.sym} 0 710 0 1 {name=l25 sig_type=std_logic lab=n1}
N 0 800 0 830 {lab=vss}
C {devices/lab_pin.sym} 0 830 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 150 770 0 0 {name=cw_vpre
model=cparasitic
C=1f
}
N 150 740 150 710 {lab=vpre}
C {devices/lab_pin.sym} 150 710 0 1 {name=l27 sig_type=std_logic lab=vpre}
N 150 800 150 830 {lab=vss}
C {devices/lab_pin.sym} 150 830 0 1 {name=l28 sig_type=std_logic lab=vss}
