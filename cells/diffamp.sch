v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -260 -60 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -260 -20 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -240 20 0 0 {name=p3 lab=vsf}
C {devices/opin.sym} -260 60 0 0 {name=p4 lab=vdiff}
C {devices/ipin.sym} -240 100 0 0 {name=p5 lab=rst}
C {devices/ipin.sym} -240 140 0 0 {name=p6 lab=rst_b}
C {devices/ipin.sym} -240 180 0 0 {name=p7 lab=vb_diff}
C {devices/ipin.sym} -240 220 0 0 {name=p8 lab=vcasp}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=xc1
model=cap_cmim
w=5e-6
l=5e-6
m=20
spiceprefix=""
}
N 0 -30 0 -60 {lab=vsf}
C {devices/lab_pin.sym} 0 -60 0 1 {name=l1 sig_type=std_logic lab=vsf}
N 0 30 0 60 {lab=vfl}
C {devices/lab_pin.sym} 0 60 0 1 {name=l2 sig_type=std_logic lab=vfl}
T {C1 = 20 units} -60 78 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 0 250 0 0 {name=xc2
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=""
}
N 0 220 0 190 {lab=vfl}
C {devices/lab_pin.sym} 0 190 0 1 {name=l3 sig_type=std_logic lab=vfl}
N 0 280 0 310 {lab=vdiff}
C {devices/lab_pin.sym} 0 310 0 1 {name=l4 sig_type=std_logic lab=vdiff}
T {C2 = 1 unit} -60 328 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=xin
l=4u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N 340 0 300 0 {lab=vfl}
C {devices/lab_pin.sym} 300 0 0 0 {name=l5 sig_type=std_logic lab=vfl}
N 380 -30 380 -60 {lab=vdd}
C {devices/lab_pin.sym} 380 -60 0 1 {name=l6 sig_type=std_logic lab=vdd}
N 380 30 380 60 {lab=vdiff}
C {devices/lab_pin.sym} 380 60 0 1 {name=l7 sig_type=std_logic lab=vdiff}
N 380 0 480 0 {lab=vdd}
C {devices/lab_pin.sym} 480 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {minimum width: gate-edge leakage into vfl scales with W} 300 78 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 250 0 0 {name=xcs
l=8u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 340 250 300 250 {lab=vb_diff}
C {devices/lab_pin.sym} 300 250 0 0 {name=l9 sig_type=std_logic lab=vb_diff}
N 380 220 380 190 {lab=vdiff}
C {devices/lab_pin.sym} 380 190 0 1 {name=l10 sig_type=std_logic lab=vdiff}
N 380 280 380 310 {lab=vss}
C {devices/lab_pin.sym} 380 310 0 1 {name=l11 sig_type=std_logic lab=vss}
N 380 250 480 250 {lab=vss}
C {devices/lab_pin.sym} 480 250 0 1 {name=l12 sig_type=std_logic lab=vss}
T {8 um2: current-source mismatch} 300 328 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=xswp
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N 700 0 660 0 {lab=rst_b}
C {devices/lab_pin.sym} 660 0 0 0 {name=l13 sig_type=std_logic lab=rst_b}
N 740 -30 740 -60 {lab=vfl}
C {devices/lab_pin.sym} 740 -60 0 1 {name=l14 sig_type=std_logic lab=vfl}
N 740 30 740 60 {lab=vdiff}
C {devices/lab_pin.sym} 740 60 0 1 {name=l15 sig_type=std_logic lab=vdiff}
N 740 0 840 0 {lab=vdd}
C {devices/lab_pin.sym} 840 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {transmission gate: conducts at any reset
level} 660 78 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 250 0 0 {name=xswn
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 700 250 660 250 {lab=rst}
C {devices/lab_pin.sym} 660 250 0 0 {name=l17 sig_type=std_logic lab=rst}
N 740 220 740 190 {lab=vdiff}
C {devices/lab_pin.sym} 740 190 0 1 {name=l18 sig_type=std_logic lab=vdiff}
N 740 280 740 310 {lab=vfl}
C {devices/lab_pin.sym} 740 310 0 1 {name=l19 sig_type=std_logic lab=vfl}
N 740 250 840 250 {lab=vss}
C {devices/lab_pin.sym} 840 250 0 1 {name=l20 sig_type=std_logic lab=vss}
T {transmission gate: conducts at any reset
level} 660 328 0 0 0.25 0.25 {layer=8}
T {estimated route capacitance} -60 430 0 0 0.3 0.3 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 0 520 0 0 {name=cw_vfl
model=cparasitic
C=0.5f
}
N 0 490 0 460 {lab=vfl}
C {devices/lab_pin.sym} 0 460 0 1 {name=l21 sig_type=std_logic lab=vfl}
N 0 550 0 580 {lab=vss}
C {devices/lab_pin.sym} 0 580 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 150 520 0 0 {name=cw_vdiff
model=cparasitic
C=1f
}
N 150 490 150 460 {lab=vdiff}
C {devices/lab_pin.sym} 150 460 0 1 {name=l23 sig_type=std_logic lab=vdiff}
N 150 550 150 580 {lab=vss}
C {devices/lab_pin.sym} 150 580 0 1 {name=l24 sig_type=std_logic lab=vss}
