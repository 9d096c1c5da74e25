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
l=0.5u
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
T {diode load, well at its own source: gain 2
kn/kp} -60 78 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=xd2
l=0.5u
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
T {diode load, well at its own source: gain 2
kn/kp} -60 328 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=xpre
l=0.5u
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
N 20 530 20 560 {lab=vs}
C {devices/lab_pin.sym} 20 560 0 1 {name=l11 sig_type=std_logic lab=vs}
N 20 500 120 500 {lab=vss}
C {devices/lab_pin.sym} 120 500 0 1 {name=l12 sig_type=std_logic lab=vss}
T {common source, source on pin vs; gain = 2
kn/kp} -60 578 0 0 0.25 0.25 {layer=8}
T {estimated route capacitance} -60 680 0 0 0.3 0.3 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 0 770 0 0 {name=cw_n1
model=cparasitic
C=1f
}
N 0 740 0 710 {lab=n1}
C {devices/lab_pin.sym} 0 710 0 1 {name=l13 sig_type=std_logic lab=n1}
N 0 800 0 830 {lab=vss}
C {devices/lab_pin.sym} 0 830 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 150 770 0 0 {name=cw_vpre
model=cparasitic
C=1f
}
N 150 740 150 710 {lab=vpre}
C {devices/lab_pin.sym} 150 710 0 1 {name=l15 sig_type=std_logic lab=vpre}
N 150 800 150 830 {lab=vss}
C {devices/lab_pin.sym} 150 830 0 1 {name=l16 sig_type=std_logic lab=vss}
