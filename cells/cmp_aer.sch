v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -260 -60 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -260 -20 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -240 20 0 0 {name=p3 lab=vdiff}
C {devices/ipin.sym} -240 60 0 0 {name=p4 lab=ack}
C {devices/opin.sym} -260 100 0 0 {name=p5 lab=nreq_on}
C {devices/opin.sym} -260 140 0 0 {name=p6 lab=nreq_off}
C {devices/opin.sym} -260 180 0 0 {name=p7 lab=rst}
C {devices/opin.sym} -260 220 0 0 {name=p8 lab=rst_b}
C {devices/ipin.sym} -240 260 0 0 {name=p9 lab=vb_on}
C {devices/ipin.sym} -240 300 0 0 {name=p10 lab=vb_off}
C {devices/ipin.sym} -240 340 0 0 {name=p11 lab=vb_refr}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=xpoff
l=4u
w=0.15u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=""
}
N -20 0 -60 0 {lab=vdiff}
C {devices/lab_pin.sym} -60 0 0 0 {name=l1 sig_type=std_logic lab=vdiff}
N 20 -30 20 -60 {lab=vdd}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l2 sig_type=std_logic lab=vdd}
N 20 30 20 60 {lab=c_off}
C {devices/lab_pin.sym} 20 60 0 1 {name=l3 sig_type=std_logic lab=c_off}
N 20 0 120 0 {lab=vdd}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {4 copies of the diffamp input: matched Vt, half its sigma} -60 78 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=xnoff
l=8u
w=1u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=""
}
N -20 250 -60 250 {lab=vb_off}
C {devices/lab_pin.sym} -60 250 0 0 {name=l5 sig_type=std_logic lab=vb_off}
N 20 220 20 190 {lab=c_off}
C {devices/lab_pin.sym} 20 190 0 1 {name=l6 sig_type=std_logic lab=c_off}
N 20 280 20 310 {lab=vss}
C {devices/lab_pin.sym} 20 310 0 1 {name=l7 sig_type=std_logic lab=vss}
N 20 250 120 250 {lab=vss}
C {devices/lab_pin.sym} 120 250 0 1 {name=l8 sig_type=std_logic lab=vss}
T {4 copies of the diffamp source} -60 328 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=xi1p
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N 340 0 300 0 {lab=c_off}
C {devices/lab_pin.sym} 300 0 0 0 {name=l9 sig_type=std_logic lab=c_off}
N 380 -30 380 -60 {lab=vdd}
C {devices/lab_pin.sym} 380 -60 0 1 {name=l10 sig_type=std_logic lab=vdd}
N 380 30 380 60 {lab=x_off}
C {devices/lab_pin.sym} 380 60 0 1 {name=l11 sig_type=std_logic lab=x_off}
N 380 0 480 0 {lab=vdd}
C {devices/lab_pin.sym} 480 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 250 0 0 {name=xi1n
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 340 250 300 250 {lab=c_off}
C {devices/lab_pin.sym} 300 250 0 0 {name=l13 sig_type=std_logic lab=c_off}
N 380 220 380 190 {lab=x_off}
C {devices/lab_pin.sym} 380 190 0 1 {name=l14 sig_type=std_logic lab=x_off}
N 380 280 380 310 {lab=vss}
C {devices/lab_pin.sym} 380 310 0 1 {name=l15 sig_type=std_logic lab=vss}
N 380 250 480 250 {lab=vss}
C {devices/lab_pin.sym} 480 250 0 1 {name=l16 sig_type=std_logic lab=vss}
T {xi1p/xi1n: long: little crowbar current on
slow edges} 300 328 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=xi2p
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N 700 0 660 0 {lab=x_off}
C {devices/lab_pin.sym} 660 0 0 0 {name=l17 sig_type=std_logic lab=x_off}
N 740 -30 740 -60 {lab=vdd}
C {devices/lab_pin.sym} 740 -60 0 1 {name=l18 sig_type=std_logic lab=vdd}
N 740 30 740 60 {lab=t_off}
C {devices/lab_pin.sym} 740 60 0 1 {name=l19 sig_type=std_logic lab=t_off}
N 740 0 840 0 {lab=vdd}
C {devices/lab_pin.sym} 840 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 250 0 0 {name=xi2n
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 700 250 660 250 {lab=x_off}
C {devices/lab_pin.sym} 660 250 0 0 {name=l21 sig_type=std_logic lab=x_off}
N 740 220 740 190 {lab=t_off}
C {devices/lab_pin.sym} 740 190 0 1 {name=l22 sig_type=std_logic lab=t_off}
N 740 280 740 310 {lab=vss}
C {devices/lab_pin.sym} 740 310 0 1 {name=l23 sig_type=std_logic lab=vss}
N 740 250 840 250 {lab=vss}
C {devices/lab_pin.sym} 840 250 0 1 {name=l24 sig_type=std_logic lab=vss}
T {xi2p/xi2n: minimum size} 660 328 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 250 0 0 {name=xroff
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 1060 250 1020 250 {lab=t_off}
C {devices/lab_pin.sym} 1020 250 0 0 {name=l25 sig_type=std_logic lab=t_off}
N 1100 220 1100 190 {lab=nreq_off}
C {devices/lab_pin.sym} 1100 190 0 1 {name=l26 sig_type=std_logic lab=nreq_off}
N 1100 280 1100 310 {lab=vss}
C {devices/lab_pin.sym} 1100 310 0 1 {name=l27 sig_type=std_logic lab=vss}
N 1100 250 1200 250 {lab=vss}
C {devices/lab_pin.sym} 1200 250 0 1 {name=l28 sig_type=std_logic lab=vss}
T {sinks the 100 nA line pull-up} 1020 328 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=xpon
l=4u
w=0.15u
ng=1
m=4
model=sg13_lv_pmos
spiceprefix=""
}
N -20 500 -60 500 {lab=vdiff}
C {devices/lab_pin.sym} -60 500 0 0 {name=l29 sig_type=std_logic lab=vdiff}
N 20 470 20 440 {lab=vdd}
C {devices/lab_pin.sym} 20 440 0 1 {name=l30 sig_type=std_logic lab=vdd}
N 20 530 20 560 {lab=c_on}
C {devices/lab_pin.sym} 20 560 0 1 {name=l31 sig_type=std_logic lab=c_on}
N 20 500 120 500 {lab=vdd}
C {devices/lab_pin.sym} 120 500 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {4 copies of the diffamp input: matched Vt, half its sigma} -60 578 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=xnon
l=8u
w=1u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=""
}
N -20 750 -60 750 {lab=vb_on}
C {devices/lab_pin.sym} -60 750 0 0 {name=l33 sig_type=std_logic lab=vb_on}
N 20 720 20 690 {lab=c_on}
C {devices/lab_pin.sym} 20 690 0 1 {name=l34 sig_type=std_logic lab=c_on}
N 20 780 20 810 {lab=vss}
C {devices/lab_pin.sym} 20 810 0 1 {name=l35 sig_type=std_logic lab=vss}
N 20 750 120 750 {lab=vss}
C {devices/lab_pin.sym} 120 750 0 1 {name=l36 sig_type=std_logic lab=vss}
T {4 copies of the diffamp source} -60 828 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 500 0 0 {name=xi3p
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N 340 500 300 500 {lab=c_on}
C {devices/lab_pin.sym} 300 500 0 0 {name=l37 sig_type=std_logic lab=c_on}
N 380 470 380 440 {lab=vdd}
C {devices/lab_pin.sym} 380 440 0 1 {name=l38 sig_type=std_logic lab=vdd}
N 380 530 380 560 {lab=t_on}
C {devices/lab_pin.sym} 380 560 0 1 {name=l39 sig_type=std_logic lab=t_on}
N 380 500 480 500 {lab=vdd}
C {devices/lab_pin.sym} 480 500 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 750 0 0 {name=xi3n
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 340 750 300 750 {lab=c_on}
C {devices/lab_pin.sym} 300 750 0 0 {name=l41 sig_type=std_logic lab=c_on}
N 380 720 380 690 {lab=t_on}
C {devices/lab_pin.sym} 380 690 0 1 {name=l42 sig_type=std_logic lab=t_on}
N 380 780 380 810 {lab=vss}
C {devices/lab_pin.sym} 380 810 0 1 {name=l43 sig_type=std_logic lab=vss}
N 380 750 480 750 {lab=vss}
C {devices/lab_pin.sym} 480 750 0 1 {name=l44 sig_type=std_logic lab=vss}
T {xi3p/xi3n: long: little crowbar current on
slow edges} 300 828 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 750 0 0 {name=xron
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 1060 750 1020 750 {lab=t_on}
C {devices/lab_pin.sym} 1020 750 0 0 {name=l45 sig_type=std_logic lab=t_on}
N 1100 720 1100 690 {lab=nreq_on}
C {devices/lab_pin.sym} 1100 690 0 1 {name=l46 sig_type=std_logic lab=nreq_on}
N 1100 780 1100 810 {lab=vss}
C {devices/lab_pin.sym} 1100 810 0 1 {name=l47 sig_type=std_logic lab=vss}
N 1100 750 1200 750 {lab=vss}
C {devices/lab_pin.sym} 1200 750 0 1 {name=l48 sig_type=std_logic lab=vss}
T {sinks the 100 nA line pull-up} 1020 828 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=xi4p
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N -20 1000 -60 1000 {lab=ack}
C {devices/lab_pin.sym} -60 1000 0 0 {name=l49 sig_type=std_logic lab=ack}
N 20 970 20 940 {lab=vdd}
C {devices/lab_pin.sym} 20 940 0 1 {name=l50 sig_type=std_logic lab=vdd}
N 20 1030 20 1060 {lab=ack_b}
C {devices/lab_pin.sym} 20 1060 0 1 {name=l51 sig_type=std_logic lab=ack_b}
N 20 1000 120 1000 {lab=vdd}
C {devices/lab_pin.sym} 120 1000 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1250 0 0 {name=xi4n
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N -20 1250 -60 1250 {lab=ack}
C {devices/lab_pin.sym} -60 1250 0 0 {name=l53 sig_type=std_logic lab=ack}
N 20 1220 20 1190 {lab=ack_b}
C {devices/lab_pin.sym} 20 1190 0 1 {name=l54 sig_type=std_logic lab=ack_b}
N 20 1280 20 1310 {lab=vss}
C {devices/lab_pin.sym} 20 1310 0 1 {name=l55 sig_type=std_logic lab=vss}
N 20 1250 120 1250 {lab=vss}
C {devices/lab_pin.sym} 120 1250 0 1 {name=l56 sig_type=std_logic lab=vss}
T {xi4p/xi4n: minimum size} -60 1328 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1000 0 0 {name=xpu
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N 340 1000 300 1000 {lab=ack_b}
C {devices/lab_pin.sym} 300 1000 0 0 {name=l57 sig_type=std_logic lab=ack_b}
N 380 970 380 940 {lab=vdd}
C {devices/lab_pin.sym} 380 940 0 1 {name=l58 sig_type=std_logic lab=vdd}
N 380 1030 380 1060 {lab=refr}
C {devices/lab_pin.sym} 380 1060 0 1 {name=l59 sig_type=std_logic lab=refr}
N 380 1000 480 1000 {lab=vdd}
C {devices/lab_pin.sym} 480 1000 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {long: low leakage against the refractory
current} 300 1078 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1250 0 0 {name=xrf
l=4u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 340 1250 300 1250 {lab=vb_refr}
C {devices/lab_pin.sym} 300 1250 0 0 {name=l61 sig_type=std_logic lab=vb_refr}
N 380 1220 380 1190 {lab=refr}
C {devices/lab_pin.sym} 380 1190 0 1 {name=l62 sig_type=std_logic lab=refr}
N 380 1280 380 1310 {lab=vss}
C {devices/lab_pin.sym} 380 1310 0 1 {name=l63 sig_type=std_logic lab=vss}
N 380 1250 480 1250 {lab=vss}
C {devices/lab_pin.sym} 480 1250 0 1 {name=l64 sig_type=std_logic lab=vss}
T {vb_refr sets the refractory time} 300 1328 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 720 1250 0 0 {name=xcr
model=cap_cmim
w=4e-6
l=4e-6
m=1
spiceprefix=""
}
N 720 1220 720 1190 {lab=refr}
C {devices/lab_pin.sym} 720 1190 0 1 {name=l65 sig_type=std_logic lab=refr}
N 720 1280 720 1310 {lab=vss}
C {devices/lab_pin.sym} 720 1310 0 1 {name=l66 sig_type=std_logic lab=vss}
T {one unit cap_cmim} 660 1328 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1000 0 0 {name=xi5p
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N 1060 1000 1020 1000 {lab=refr}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l67 sig_type=std_logic lab=refr}
N 1100 970 1100 940 {lab=vdd}
C {devices/lab_pin.sym} 1100 940 0 1 {name=l68 sig_type=std_logic lab=vdd}
N 1100 1030 1100 1060 {lab=rst_b}
C {devices/lab_pin.sym} 1100 1060 0 1 {name=l69 sig_type=std_logic lab=rst_b}
N 1100 1000 1200 1000 {lab=vdd}
C {devices/lab_pin.sym} 1200 1000 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1250 0 0 {name=xi5n
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 1060 1250 1020 1250 {lab=refr}
C {devices/lab_pin.sym} 1020 1250 0 0 {name=l71 sig_type=std_logic lab=refr}
N 1100 1220 1100 1190 {lab=rst_b}
C {devices/lab_pin.sym} 1100 1190 0 1 {name=l72 sig_type=std_logic lab=rst_b}
N 1100 1280 1100 1310 {lab=vss}
C {devices/lab_pin.sym} 1100 1310 0 1 {name=l73 sig_type=std_logic lab=vss}
N 1100 1250 1200 1250 {lab=vss}
C {devices/lab_pin.sym} 1200 1250 0 1 {name=l74 sig_type=std_logic lab=vss}
T {xi5p/xi5n: minimum size} 1020 1328 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1000 0 0 {name=xi6p
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N 1420 1000 1380 1000 {lab=rst_b}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l75 sig_type=std_logic lab=rst_b}
N 1460 970 1460 940 {lab=vdd}
C {devices/lab_pin.sym} 1460 940 0 1 {name=l76 sig_type=std_logic lab=vdd}
N 1460 1030 1460 1060 {lab=rst}
C {devices/lab_pin.sym} 1460 1060 0 1 {name=l77 sig_type=std_logic lab=rst}
N 1460 1000 1560 1000 {lab=vdd}
C {devices/lab_pin.sym} 1560 1000 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1250 0 0 {name=xi6n
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 1420 1250 1380 1250 {lab=rst_b}
C {devices/lab_pin.sym} 1380 1250 0 0 {name=l79 sig_type=std_logic lab=rst_b}
N 1460 1220 1460 1190 {lab=rst}
C {devices/lab_pin.sym} 1460 1190 0 1 {name=l80 sig_type=std_logic lab=rst}
N 1460 1280 1460 1310 {lab=vss}
C {devices/lab_pin.sym} 1460 1310 0 1 {name=l81 sig_type=std_logic lab=vss}
N 1460 1250 1560 1250 {lab=vss}
C {devices/lab_pin.sym} 1560 1250 0 1 {name=l82 sig_type=std_logic lab=vss}
T {xi6p/xi6n: minimum size} 1380 1328 0 0 0.25 0.25 {layer=8}
T {estimated route capacitance} -60 1430 0 0 0.3 0.3 {layer=8}
C {sg13g2_pr/cap_cpara.sym} 0 1520 0 0 {name=cw_c_off
model=cparasitic
C=1f
}
N 0 1490 0 1460 {lab=c_off}
C {devices/lab_pin.sym} 0 1460 0 1 {name=l83 sig_type=std_logic lab=c_off}
N 0 1550 0 1580 {lab=vss}
C {devices/lab_pin.sym} 0 1580 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 150 1520 0 0 {name=cw_c_on
model=cparasitic
C=1f
}
N 150 1490 150 1460 {lab=c_on}
C {devices/lab_pin.sym} 150 1460 0 1 {name=l85 sig_type=std_logic lab=c_on}
N 150 1550 150 1580 {lab=vss}
C {devices/lab_pin.sym} 150 1580 0 1 {name=l86 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 1520 0 0 {name=cw_x_off
model=cparasitic
C=1f
}
N 300 1490 300 1460 {lab=x_off}
C {devices/lab_pin.sym} 300 1460 0 1 {name=l87 sig_type=std_logic lab=x_off}
N 300 1550 300 1580 {lab=vss}
C {devices/lab_pin.sym} 300 1580 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 450 1520 0 0 {name=cw_t_off
model=cparasitic
C=1f
}
N 450 1490 450 1460 {lab=t_off}
C {devices/lab_pin.sym} 450 1460 0 1 {name=l89 sig_type=std_logic lab=t_off}
N 450 1550 450 1580 {lab=vss}
C {devices/lab_pin.sym} 450 1580 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1520 0 0 {name=cw_t_on
model=cparasitic
C=1f
}
N 600 1490 600 1460 {lab=t_on}
C {devices/lab_pin.sym} 600 1460 0 1 {name=l91 sig_type=std_logic lab=t_on}
N 600 1550 600 1580 {lab=vss}
C {devices/lab_pin.sym} 600 1580 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 750 1520 0 0 {name=cw_ack_b
model=cparasitic
C=1f
}
N 750 1490 750 1460 {lab=ack_b}
C {devices/lab_pin.sym} 750 1460 0 1 {name=l93 sig_type=std_logic lab=ack_b}
N 750 1550 750 1580 {lab=vss}
C {devices/lab_pin.sym} 750 1580 0 1 {name=l94 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 1520 0 0 {name=cw_refr
model=cparasitic
C=1f
}
N 900 1490 900 1460 {lab=refr}
C {devices/lab_pin.sym} 900 1460 0 1 {name=l95 sig_type=std_logic lab=refr}
N 900 1550 900 1580 {lab=vss}
C {devices/lab_pin.sym} 900 1580 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1050 1520 0 0 {name=cw_nreq_on
model=cparasitic
C=1f
}
N 1050 1490 1050 1460 {lab=nreq_on}
C {devices/lab_pin.sym} 1050 1460 0 1 {name=l97 sig_type=std_logic lab=nreq_on}
N 1050 1550 1050 1580 {lab=vss}
C {devices/lab_pin.sym} 1050 1580 0 1 {name=l98 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1520 0 0 {name=cw_nreq_off
model=cparasitic
C=1f
}
N 1200 1490 1200 1460 {lab=nreq_off}
C {devices/lab_pin.sym} 1200 1460 0 1 {name=l99 sig_type=std_logic lab=nreq_off}
N 1200 1550 1200 1580 {lab=vss}
C {devices/lab_pin.sym} 1200 1580 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1350 1520 0 0 {name=cw_rst
model=cparasitic
C=1f
}
N 1350 1490 1350 1460 {lab=rst}
C {devices/lab_pin.sym} 1350 1460 0 1 {name=l101 sig_type=std_logic lab=rst}
N 1350 1550 1350 1580 {lab=vss}
C {devices/lab_pin.sym} 1350 1580 0 1 {name=l102 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 1520 0 0 {name=cw_rst_b
model=cparasitic
C=1f
}
N 1500 1490 1500 1460 {lab=rst_b}
C {devices/lab_pin.sym} 1500 1460 0 1 {name=l103 sig_type=std_logic lab=rst_b}
N 1500 1550 1500 1580 {lab=vss}
C {devices/lab_pin.sym} 1500 1580 0 1 {name=l104 sig_type=std_logic lab=vss}
