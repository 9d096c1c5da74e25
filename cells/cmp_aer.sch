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
C {devices/opin.sym} -260 220 0 0 {name=p8 lab=rst_b}
C {devices/ipin.sym} -240 260 0 0 {name=p9 lab=vb_on}
C {devices/ipin.sym} -240 300 0 0 {name=p10 lab=vb_off}
C {devices/ipin.sym} -240 340 0 0 {name=p11 lab=vb_refr}
C {sg13g2_pr/sg13_lv_pmos.sym} -1800 0 0 0 {name=xpoff1
l=4u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N -1820 0 -1860 0 {lab=vdiff}
C {devices/lab_pin.sym} -1860 0 0 0 {name=l1 sig_type=std_logic lab=vdiff}
N -1780 -30 -1780 -60 {lab=vdd}
C {devices/lab_pin.sym} -1780 -60 0 1 {name=l2 sig_type=std_logic lab=vdd}
N -1780 30 -1780 60 {lab=c_off}
C {devices/lab_pin.sym} -1780 60 0 1 {name=l3 sig_type=std_logic lab=c_off}
N -1780 0 -1680 0 {lab=vdd}
C {devices/lab_pin.sym} -1680 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {as the diffamp input: the trip sits
(UT/kappa) ln(I_cmp/I_diff) from reset} -1860 78 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} -1800 250 0 0 {name=xnoff1
l=8u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N -1820 250 -1860 250 {lab=vb_off}
C {devices/lab_pin.sym} -1860 250 0 0 {name=l5 sig_type=std_logic lab=vb_off}
N -1780 220 -1780 190 {lab=s_off1}
C {devices/lab_pin.sym} -1780 190 0 1 {name=l6 sig_type=std_logic lab=s_off1}
N -1780 280 -1780 310 {lab=vss}
C {devices/lab_pin.sym} -1780 310 0 1 {name=l7 sig_type=std_logic lab=vss}
N -1780 250 -1680 250 {lab=vss}
C {devices/lab_pin.sym} -1680 250 0 1 {name=l8 sig_type=std_logic lab=vss}
T {lower half of the self-cascode,
1 x 8 um like its master} -1860 328 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} -1440 0 0 0 {name=xpoff2
l=4u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N -1460 0 -1500 0 {lab=vdiff}
C {devices/lab_pin.sym} -1500 0 0 0 {name=l105 sig_type=std_logic lab=vdiff}
N -1420 -30 -1420 -60 {lab=vdd}
C {devices/lab_pin.sym} -1420 -60 0 1 {name=l106 sig_type=std_logic lab=vdd}
N -1420 30 -1420 60 {lab=c_off}
C {devices/lab_pin.sym} -1420 60 0 1 {name=l107 sig_type=std_logic lab=c_off}
N -1420 0 -1320 0 {lab=vdd}
C {devices/lab_pin.sym} -1320 0 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {as the diffamp input: the trip sits
(UT/kappa) ln(I_cmp/I_diff) from reset} -1500 78 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} -1440 250 0 0 {name=xnoff2
l=8u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N -1460 250 -1500 250 {lab=vb_off}
C {devices/lab_pin.sym} -1500 250 0 0 {name=l109 sig_type=std_logic lab=vb_off}
N -1420 220 -1420 190 {lab=s_off2}
C {devices/lab_pin.sym} -1420 190 0 1 {name=l110 sig_type=std_logic lab=s_off2}
N -1420 280 -1420 310 {lab=vss}
C {devices/lab_pin.sym} -1420 310 0 1 {name=l111 sig_type=std_logic lab=vss}
N -1420 250 -1320 250 {lab=vss}
C {devices/lab_pin.sym} -1320 250 0 1 {name=l112 sig_type=std_logic lab=vss}
T {lower half of the self-cascode,
1 x 8 um like its master} -1500 328 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} -1080 0 0 0 {name=xpoff3
l=4u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N -1100 0 -1140 0 {lab=vdiff}
C {devices/lab_pin.sym} -1140 0 0 0 {name=l113 sig_type=std_logic lab=vdiff}
N -1060 -30 -1060 -60 {lab=vdd}
C {devices/lab_pin.sym} -1060 -60 0 1 {name=l114 sig_type=std_logic lab=vdd}
N -1060 30 -1060 60 {lab=c_off}
C {devices/lab_pin.sym} -1060 60 0 1 {name=l115 sig_type=std_logic lab=c_off}
N -1060 0 -960 0 {lab=vdd}
C {devices/lab_pin.sym} -960 0 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {as the diffamp input: the trip sits
(UT/kappa) ln(I_cmp/I_diff) from reset} -1140 78 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} -1080 250 0 0 {name=xnoff3
l=8u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N -1100 250 -1140 250 {lab=vb_off}
C {devices/lab_pin.sym} -1140 250 0 0 {name=l117 sig_type=std_logic lab=vb_off}
N -1060 220 -1060 190 {lab=s_off3}
C {devices/lab_pin.sym} -1060 190 0 1 {name=l118 sig_type=std_logic lab=s_off3}
N -1060 280 -1060 310 {lab=vss}
C {devices/lab_pin.sym} -1060 310 0 1 {name=l119 sig_type=std_logic lab=vss}
N -1060 250 -960 250 {lab=vss}
C {devices/lab_pin.sym} -960 250 0 1 {name=l120 sig_type=std_logic lab=vss}
T {lower half of the self-cascode,
1 x 8 um like its master} -1140 328 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} -720 0 0 0 {name=xpoff4
l=4u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N -740 0 -780 0 {lab=vdiff}
C {devices/lab_pin.sym} -780 0 0 0 {name=l121 sig_type=std_logic lab=vdiff}
N -700 -30 -700 -60 {lab=vdd}
C {devices/lab_pin.sym} -700 -60 0 1 {name=l122 sig_type=std_logic lab=vdd}
N -700 30 -700 60 {lab=c_off}
C {devices/lab_pin.sym} -700 60 0 1 {name=l123 sig_type=std_logic lab=c_off}
N -700 0 -600 0 {lab=vdd}
C {devices/lab_pin.sym} -600 0 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {as the diffamp input: the trip sits
(UT/kappa) ln(I_cmp/I_diff) from reset} -780 78 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} -720 250 0 0 {name=xnoff4
l=8u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N -740 250 -780 250 {lab=vb_off}
C {devices/lab_pin.sym} -780 250 0 0 {name=l125 sig_type=std_logic lab=vb_off}
N -700 220 -700 190 {lab=s_off4}
C {devices/lab_pin.sym} -700 190 0 1 {name=l126 sig_type=std_logic lab=s_off4}
N -700 280 -700 310 {lab=vss}
C {devices/lab_pin.sym} -700 310 0 1 {name=l127 sig_type=std_logic lab=vss}
N -700 250 -600 250 {lab=vss}
C {devices/lab_pin.sym} -600 250 0 1 {name=l128 sig_type=std_logic lab=vss}
T {lower half of the self-cascode,
1 x 8 um like its master} -780 328 0 0 0.25 0.25 {layer=8}
T {OFF comparator: one instance a copy, so each copy
draws its own mismatch; four average to half a copy's sigma} -1860 -160 0 0 0.3 0.3 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} -1800 500 0 0 {name=xpon1
l=4u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N -1820 500 -1860 500 {lab=vdiff}
C {devices/lab_pin.sym} -1860 500 0 0 {name=l29 sig_type=std_logic lab=vdiff}
N -1780 470 -1780 440 {lab=vdd}
C {devices/lab_pin.sym} -1780 440 0 1 {name=l30 sig_type=std_logic lab=vdd}
N -1780 530 -1780 560 {lab=c_on}
C {devices/lab_pin.sym} -1780 560 0 1 {name=l31 sig_type=std_logic lab=c_on}
N -1780 500 -1680 500 {lab=vdd}
C {devices/lab_pin.sym} -1680 500 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {as the diffamp input: the trip sits
(UT/kappa) ln(I_cmp/I_diff) from reset} -1860 578 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} -1800 750 0 0 {name=xnon1
l=8u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N -1820 750 -1860 750 {lab=vb_on}
C {devices/lab_pin.sym} -1860 750 0 0 {name=l33 sig_type=std_logic lab=vb_on}
N -1780 720 -1780 690 {lab=s_on1}
C {devices/lab_pin.sym} -1780 690 0 1 {name=l34 sig_type=std_logic lab=s_on1}
N -1780 780 -1780 810 {lab=vss}
C {devices/lab_pin.sym} -1780 810 0 1 {name=l35 sig_type=std_logic lab=vss}
N -1780 750 -1680 750 {lab=vss}
C {devices/lab_pin.sym} -1680 750 0 1 {name=l36 sig_type=std_logic lab=vss}
T {lower half of the self-cascode,
1 x 8 um like its master} -1860 828 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} -1440 500 0 0 {name=xpon2
l=4u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N -1460 500 -1500 500 {lab=vdiff}
C {devices/lab_pin.sym} -1500 500 0 0 {name=l129 sig_type=std_logic lab=vdiff}
N -1420 470 -1420 440 {lab=vdd}
C {devices/lab_pin.sym} -1420 440 0 1 {name=l130 sig_type=std_logic lab=vdd}
N -1420 530 -1420 560 {lab=c_on}
C {devices/lab_pin.sym} -1420 560 0 1 {name=l131 sig_type=std_logic lab=c_on}
N -1420 500 -1320 500 {lab=vdd}
C {devices/lab_pin.sym} -1320 500 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {as the diffamp input: the trip sits
(UT/kappa) ln(I_cmp/I_diff) from reset} -1500 578 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} -1440 750 0 0 {name=xnon2
l=8u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N -1460 750 -1500 750 {lab=vb_on}
C {devices/lab_pin.sym} -1500 750 0 0 {name=l133 sig_type=std_logic lab=vb_on}
N -1420 720 -1420 690 {lab=s_on2}
C {devices/lab_pin.sym} -1420 690 0 1 {name=l134 sig_type=std_logic lab=s_on2}
N -1420 780 -1420 810 {lab=vss}
C {devices/lab_pin.sym} -1420 810 0 1 {name=l135 sig_type=std_logic lab=vss}
N -1420 750 -1320 750 {lab=vss}
C {devices/lab_pin.sym} -1320 750 0 1 {name=l136 sig_type=std_logic lab=vss}
T {lower half of the self-cascode,
1 x 8 um like its master} -1500 828 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} -1080 500 0 0 {name=xpon3
l=4u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N -1100 500 -1140 500 {lab=vdiff}
C {devices/lab_pin.sym} -1140 500 0 0 {name=l137 sig_type=std_logic lab=vdiff}
N -1060 470 -1060 440 {lab=vdd}
C {devices/lab_pin.sym} -1060 440 0 1 {name=l138 sig_type=std_logic lab=vdd}
N -1060 530 -1060 560 {lab=c_on}
C {devices/lab_pin.sym} -1060 560 0 1 {name=l139 sig_type=std_logic lab=c_on}
N -1060 500 -960 500 {lab=vdd}
C {devices/lab_pin.sym} -960 500 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {as the diffamp input: the trip sits
(UT/kappa) ln(I_cmp/I_diff) from reset} -1140 578 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} -1080 750 0 0 {name=xnon3
l=8u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N -1100 750 -1140 750 {lab=vb_on}
C {devices/lab_pin.sym} -1140 750 0 0 {name=l141 sig_type=std_logic lab=vb_on}
N -1060 720 -1060 690 {lab=s_on3}
C {devices/lab_pin.sym} -1060 690 0 1 {name=l142 sig_type=std_logic lab=s_on3}
N -1060 780 -1060 810 {lab=vss}
C {devices/lab_pin.sym} -1060 810 0 1 {name=l143 sig_type=std_logic lab=vss}
N -1060 750 -960 750 {lab=vss}
C {devices/lab_pin.sym} -960 750 0 1 {name=l144 sig_type=std_logic lab=vss}
T {lower half of the self-cascode,
1 x 8 um like its master} -1140 828 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} -720 500 0 0 {name=xpon4
l=4u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N -740 500 -780 500 {lab=vdiff}
C {devices/lab_pin.sym} -780 500 0 0 {name=l145 sig_type=std_logic lab=vdiff}
N -700 470 -700 440 {lab=vdd}
C {devices/lab_pin.sym} -700 440 0 1 {name=l146 sig_type=std_logic lab=vdd}
N -700 530 -700 560 {lab=c_on}
C {devices/lab_pin.sym} -700 560 0 1 {name=l147 sig_type=std_logic lab=c_on}
N -700 500 -600 500 {lab=vdd}
C {devices/lab_pin.sym} -600 500 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {as the diffamp input: the trip sits
(UT/kappa) ln(I_cmp/I_diff) from reset} -780 578 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} -720 750 0 0 {name=xnon4
l=8u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N -740 750 -780 750 {lab=vb_on}
C {devices/lab_pin.sym} -780 750 0 0 {name=l149 sig_type=std_logic lab=vb_on}
N -700 720 -700 690 {lab=s_on4}
C {devices/lab_pin.sym} -700 690 0 1 {name=l150 sig_type=std_logic lab=s_on4}
N -700 780 -700 810 {lab=vss}
C {devices/lab_pin.sym} -700 810 0 1 {name=l151 sig_type=std_logic lab=vss}
N -700 750 -600 750 {lab=vss}
C {devices/lab_pin.sym} -600 750 0 1 {name=l152 sig_type=std_logic lab=vss}
T {lower half of the self-cascode,
1 x 8 um like its master} -780 828 0 0 0.25 0.25 {layer=8}
T {ON comparator: one instance a copy, so each copy
draws its own mismatch; four average to half a copy's sigma} -1860 340 0 0 0.3 0.3 {layer=8}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1250 0 0 {name=xcr
l=1u
w=2.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
C {devices/lab_pin.sym} 700 1250 0 0 {name=l65 sig_type=std_logic lab=refr}
C {devices/lab_pin.sym} 740 1220 0 1 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 1280 0 1 {name=l264 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 1250 0 1 {name=l265 sig_type=std_logic lab=vss}
T {gate capacitor, 27 fF in inversion: the MIM
layer is taken by the differencing array} 660 1328 0 0 0.25 0.25 {layer=8}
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
T {minimum size: closes the switches at once} 1020 1328 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1000 0 0 {name=xrelp
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N 1420 1000 1380 1000 {lab=refr}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l75 sig_type=std_logic lab=refr}
N 1460 970 1460 940 {lab=vdd}
C {devices/lab_pin.sym} 1460 940 0 1 {name=l76 sig_type=std_logic lab=vdd}
N 1460 1030 1460 1060 {lab=rel}
C {devices/lab_pin.sym} 1460 1060 0 1 {name=l77 sig_type=std_logic lab=rel}
N 1460 1000 1560 1000 {lab=vdd}
C {devices/lab_pin.sym} 1560 1000 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1250 0 0 {name=xreln
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 1420 1250 1380 1250 {lab=refr}
C {devices/lab_pin.sym} 1380 1250 0 0 {name=l79 sig_type=std_logic lab=refr}
N 1460 1220 1460 1190 {lab=rel}
C {devices/lab_pin.sym} 1460 1190 0 1 {name=l80 sig_type=std_logic lab=rel}
N 1460 1280 1460 1310 {lab=vss}
C {devices/lab_pin.sym} 1460 1310 0 1 {name=l81 sig_type=std_logic lab=vss}
N 1460 1250 1560 1250 {lab=vss}
C {devices/lab_pin.sym} 1560 1250 0 1 {name=l82 sig_type=std_logic lab=vss}
T {xrelp/xreln: long, as xi1p/xi1n: refr ramps
slowly into their threshold} 1380 1328 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1250 0 0 {name=xsnap
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 1780 1250 1740 1250 {lab=rel}
C {devices/lab_pin.sym} 1740 1250 0 0 {name=l83 sig_type=std_logic lab=rel}
N 1820 1220 1820 1190 {lab=refr}
C {devices/lab_pin.sym} 1820 1190 0 1 {name=l84 sig_type=std_logic lab=refr}
N 1820 1280 1820 1310 {lab=fbm}
C {devices/lab_pin.sym} 1820 1310 0 1 {name=l85 sig_type=std_logic lab=fbm}
N 1820 1250 1920 1250 {lab=vss}
C {devices/lab_pin.sym} 1920 1250 0 1 {name=l86 sig_type=std_logic lab=vss}
T {feedback from rel: once rel rises, refr falls
to vss in ns and xi5n turns off at once} 1740 1328 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1500 0 0 {name=xsnapen
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 1780 1500 1740 1500 {lab=ack_b}
C {devices/lab_pin.sym} 1740 1500 0 0 {name=l87 sig_type=std_logic lab=ack_b}
N 1820 1470 1820 1440 {lab=fbm}
C {devices/lab_pin.sym} 1820 1440 0 1 {name=l88 sig_type=std_logic lab=fbm}
N 1820 1530 1820 1560 {lab=vss}
C {devices/lab_pin.sym} 1820 1560 0 1 {name=l89 sig_type=std_logic lab=vss}
N 1820 1500 1920 1500 {lab=vss}
C {devices/lab_pin.sym} 1920 1500 0 1 {name=l90 sig_type=std_logic lab=vss}
T {off while ack is high, so that xpu
can charge refr} 1740 1578 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} -1620 130 0 0 {name=xnoffc1
l=4u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N -1640 130 -1680 130 {lab=vb_off}
C {devices/lab_pin.sym} -1680 130 0 0 {name=l200 sig_type=std_logic lab=vb_off}
N -1600 100 -1600 70 {lab=c_off}
C {devices/lab_pin.sym} -1600 70 0 1 {name=l201 sig_type=std_logic lab=c_off}
N -1600 160 -1600 190 {lab=s_off1}
C {devices/lab_pin.sym} -1600 190 0 1 {name=l202 sig_type=std_logic lab=s_off1}
N -1600 130 -1500 130 {lab=vss}
C {devices/lab_pin.sym} -1500 130 0 1 {name=l203 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1260 130 0 0 {name=xnoffc2
l=4u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N -1280 130 -1320 130 {lab=vb_off}
C {devices/lab_pin.sym} -1320 130 0 0 {name=l204 sig_type=std_logic lab=vb_off}
N -1240 100 -1240 70 {lab=c_off}
C {devices/lab_pin.sym} -1240 70 0 1 {name=l205 sig_type=std_logic lab=c_off}
N -1240 160 -1240 190 {lab=s_off2}
C {devices/lab_pin.sym} -1240 190 0 1 {name=l206 sig_type=std_logic lab=s_off2}
N -1240 130 -1140 130 {lab=vss}
C {devices/lab_pin.sym} -1140 130 0 1 {name=l207 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 130 0 0 {name=xnoffc3
l=4u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N -920 130 -960 130 {lab=vb_off}
C {devices/lab_pin.sym} -960 130 0 0 {name=l208 sig_type=std_logic lab=vb_off}
N -880 100 -880 70 {lab=c_off}
C {devices/lab_pin.sym} -880 70 0 1 {name=l209 sig_type=std_logic lab=c_off}
N -880 160 -880 190 {lab=s_off3}
C {devices/lab_pin.sym} -880 190 0 1 {name=l210 sig_type=std_logic lab=s_off3}
N -880 130 -780 130 {lab=vss}
C {devices/lab_pin.sym} -780 130 0 1 {name=l211 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -540 130 0 0 {name=xnoffc4
l=4u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N -560 130 -600 130 {lab=vb_off}
C {devices/lab_pin.sym} -600 130 0 0 {name=l212 sig_type=std_logic lab=vb_off}
N -520 100 -520 70 {lab=c_off}
C {devices/lab_pin.sym} -520 70 0 1 {name=l213 sig_type=std_logic lab=c_off}
N -520 160 -520 190 {lab=s_off4}
C {devices/lab_pin.sym} -520 190 0 1 {name=l214 sig_type=std_logic lab=s_off4}
N -520 130 -420 130 {lab=vss}
C {devices/lab_pin.sym} -420 130 0 1 {name=l215 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1620 630 0 0 {name=xnonc1
l=4u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N -1640 630 -1680 630 {lab=vb_on}
C {devices/lab_pin.sym} -1680 630 0 0 {name=l216 sig_type=std_logic lab=vb_on}
N -1600 600 -1600 570 {lab=c_on}
C {devices/lab_pin.sym} -1600 570 0 1 {name=l217 sig_type=std_logic lab=c_on}
N -1600 660 -1600 690 {lab=s_on1}
C {devices/lab_pin.sym} -1600 690 0 1 {name=l218 sig_type=std_logic lab=s_on1}
N -1600 630 -1500 630 {lab=vss}
C {devices/lab_pin.sym} -1500 630 0 1 {name=l219 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1260 630 0 0 {name=xnonc2
l=4u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N -1280 630 -1320 630 {lab=vb_on}
C {devices/lab_pin.sym} -1320 630 0 0 {name=l220 sig_type=std_logic lab=vb_on}
N -1240 600 -1240 570 {lab=c_on}
C {devices/lab_pin.sym} -1240 570 0 1 {name=l221 sig_type=std_logic lab=c_on}
N -1240 660 -1240 690 {lab=s_on2}
C {devices/lab_pin.sym} -1240 690 0 1 {name=l222 sig_type=std_logic lab=s_on2}
N -1240 630 -1140 630 {lab=vss}
C {devices/lab_pin.sym} -1140 630 0 1 {name=l223 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 630 0 0 {name=xnonc3
l=4u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N -920 630 -960 630 {lab=vb_on}
C {devices/lab_pin.sym} -960 630 0 0 {name=l224 sig_type=std_logic lab=vb_on}
N -880 600 -880 570 {lab=c_on}
C {devices/lab_pin.sym} -880 570 0 1 {name=l225 sig_type=std_logic lab=c_on}
N -880 660 -880 690 {lab=s_on3}
C {devices/lab_pin.sym} -880 690 0 1 {name=l226 sig_type=std_logic lab=s_on3}
N -880 630 -780 630 {lab=vss}
C {devices/lab_pin.sym} -780 630 0 1 {name=l227 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -540 630 0 0 {name=xnonc4
l=4u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N -560 630 -600 630 {lab=vb_on}
C {devices/lab_pin.sym} -600 630 0 0 {name=l228 sig_type=std_logic lab=vb_on}
N -520 600 -520 570 {lab=c_on}
C {devices/lab_pin.sym} -520 570 0 1 {name=l229 sig_type=std_logic lab=c_on}
N -520 660 -520 690 {lab=s_on4}
C {devices/lab_pin.sym} -520 690 0 1 {name=l230 sig_type=std_logic lab=s_on4}
N -520 630 -420 630 {lab=vss}
C {devices/lab_pin.sym} -420 630 0 1 {name=l231 sig_type=std_logic lab=vss}
T {upper half, as xcsc} -1680 200 0 0 0.25 0.25 {layer=8}
T {upper half, as xcsc} -1320 200 0 0 0.25 0.25 {layer=8}
T {upper half, as xcsc} -960 200 0 0 0.25 0.25 {layer=8}
T {upper half, as xcsc} -600 200 0 0 0.25 0.25 {layer=8}
T {upper half, as xcsc} -1680 700 0 0 0.25 0.25 {layer=8}
T {upper half, as xcsc} -1320 700 0 0 0.25 0.25 {layer=8}
T {upper half, as xcsc} -960 700 0 0 0.25 0.25 {layer=8}
T {upper half, as xcsc} -600 700 0 0 0.25 0.25 {layer=8}
T {slow release of the reset switches} 1020 1700 0 0 0.3 0.3 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1800 0 0 {name=xslow
l=4u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N 1060 1800 1020 1800 {lab=pslow}
C {devices/lab_pin.sym} 1020 1800 0 0 {name=l240 sig_type=std_logic lab=pslow}
N 1100 1770 1100 1740 {lab=vdd}
C {devices/lab_pin.sym} 1100 1740 0 1 {name=l241 sig_type=std_logic lab=vdd}
N 1100 1830 1100 1860 {lab=rst_b}
C {devices/lab_pin.sym} 1100 1860 0 1 {name=l242 sig_type=std_logic lab=rst_b}
N 1100 1800 1200 1800 {lab=vdd}
C {devices/lab_pin.sym} 1200 1800 0 1 {name=l243 sig_type=std_logic lab=vdd}
T {rst_b's only pull-up, i_refr/2 into the switches'
gates: they open over several us, so the
amplifiers take back their channel charge} 1020 1878 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 1800 0 0 {name=xpslow
l=4u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N 1420 1800 1380 1800 {lab=pslow}
C {devices/lab_pin.sym} 1380 1800 0 0 {name=l244 sig_type=std_logic lab=pslow}
N 1460 1770 1460 1740 {lab=vdd}
C {devices/lab_pin.sym} 1460 1740 0 1 {name=l245 sig_type=std_logic lab=vdd}
N 1460 1830 1460 1860 {lab=pslow}
C {devices/lab_pin.sym} 1460 1860 0 1 {name=l246 sig_type=std_logic lab=pslow}
N 1460 1800 1560 1800 {lab=vdd}
C {devices/lab_pin.sym} 1560 1800 0 1 {name=l247 sig_type=std_logic lab=vdd}
T {mirror diode at twice xslow's width:
xslow carries i_refr/2} 1380 1878 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 2050 0 0 {name=xnslow
l=4u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 1420 2050 1380 2050 {lab=vb_refr}
C {devices/lab_pin.sym} 1380 2050 0 0 {name=l248 sig_type=std_logic lab=vb_refr}
N 1460 2020 1460 1990 {lab=pslow}
C {devices/lab_pin.sym} 1460 1990 0 1 {name=l249 sig_type=std_logic lab=pslow}
N 1460 2080 1460 2110 {lab=vss}
C {devices/lab_pin.sym} 1460 2110 0 1 {name=l250 sig_type=std_logic lab=vss}
N 1460 2050 1560 2050 {lab=vss}
C {devices/lab_pin.sym} 1560 2050 0 1 {name=l251 sig_type=std_logic lab=vss}
T {copy of xrf: i_refr} 1380 2128 0 0 0.25 0.25 {layer=8}
