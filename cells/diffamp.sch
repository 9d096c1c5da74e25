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
C {devices/ipin.sym} -240 140 0 0 {name=p6 lab=rst_b}
C {devices/ipin.sym} -240 180 0 0 {name=p7 lab=vb_diff}
C {devices/ipin.sym} -240 220 0 0 {name=p8 lab=vcasp}
T {signal half} -60 -230 0 0 0.4 0.4 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=xc1
model=cap_cmim
w=4.5e-6
l=5.5e-6
m=20
spiceprefix=""
}
N 0 -30 0 -60 {lab=vsf}
C {devices/lab_pin.sym} 0 -60 0 1 {name=l1 sig_type=std_logic lab=vsf}
N 0 30 0 60 {lab=vfl}
C {devices/lab_pin.sym} 0 60 0 1 {name=l2 sig_type=std_logic lab=vfl}
T {C1 = 20 units: gain of 20 with C2; m shares one
mismatch draw, at 0.2 % a unit far inside the budget.
4.5 x 5.5 um units: 27 and a dummy ring fit 45 um.
vfl and vflt on bottom plates only: the kit model's
series resistor sits on the top plate, and a floating
node there gathers charge in ngspice's transient} -60 78 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 0 250 0 0 {name=xc2
model=cap_cmim
w=4.5e-6
l=5.5e-6
m=1
spiceprefix=""
}
N 0 220 0 190 {lab=vdiff}
C {devices/lab_pin.sym} 0 190 0 1 {name=l3 sig_type=std_logic lab=vdiff}
N 0 280 0 310 {lab=vfl}
C {devices/lab_pin.sym} 0 310 0 1 {name=l4 sig_type=std_logic lab=vfl}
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
N 380 30 380 60 {lab=dp}
C {devices/lab_pin.sym} 380 60 0 1 {name=l7 sig_type=std_logic lab=dp}
N 380 0 480 0 {lab=vdd}
C {devices/lab_pin.sym} 480 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {0.6 um2: 2.8 mV sigma, a third of the
gate current of 10 um; the comparators copy it} 300 78 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 250 0 0 {name=xcas
l=1u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N 340 250 300 250 {lab=vcasp}
C {devices/lab_pin.sym} 300 250 0 0 {name=l9 sig_type=std_logic lab=vcasp}
N 380 220 380 190 {lab=dp}
C {devices/lab_pin.sym} 380 190 0 1 {name=l10 sig_type=std_logic lab=dp}
N 380 280 380 310 {lab=vdiff}
C {devices/lab_pin.sym} 380 310 0 1 {name=l11 sig_type=std_logic lab=vdiff}
N 380 250 480 250 {lab=vdd}
C {devices/lab_pin.sym} 480 250 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {40x the master's W/L at 0.8x its current:
dp sits about 3.5 UT below vdd, which leaves
4 UT and 50 mV of ON room above reset at ff_hot} 300 328 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 500 0 0 {name=xcsc
l=4u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 340 500 300 500 {lab=vb_diff}
C {devices/lab_pin.sym} 300 500 0 0 {name=l13 sig_type=std_logic lab=vb_diff}
N 380 470 380 440 {lab=vdiff}
C {devices/lab_pin.sym} 380 440 0 1 {name=l14 sig_type=std_logic lab=vdiff}
N 380 530 380 560 {lab=cs}
C {devices/lab_pin.sym} 380 560 0 1 {name=l15 sig_type=std_logic lab=cs}
N 380 500 480 500 {lab=vss}
C {devices/lab_pin.sym} 480 500 0 1 {name=l16 sig_type=std_logic lab=vss}
T {self-cascode, 16x the W/L of xcs and xcs2, and long:
3 %/V of output conductance, so the twin's
current holds while vtw falls} 300 578 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 750 0 0 {name=xcs
l=8u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 340 750 300 750 {lab=vb_diff}
C {devices/lab_pin.sym} 300 750 0 0 {name=l300 sig_type=std_logic lab=vb_diff}
N 380 720 380 690 {lab=cs}
C {devices/lab_pin.sym} 380 690 0 1 {name=l301 sig_type=std_logic lab=cs}
N 380 780 380 810 {lab=cs2}
C {devices/lab_pin.sym} 380 810 0 1 {name=l302 sig_type=std_logic lab=cs2}
N 380 750 480 750 {lab=vss}
C {devices/lab_pin.sym} 480 750 0 1 {name=l303 sig_type=std_logic lab=vss}
T {2 x 16 um as two segments, 32 um2: its mismatch
sets the reset level and, through the input's
gate current, the leak that the twin misses} 300 828 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 750 0 0 {name=xcs2
l=8u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 700 750 660 750 {lab=vb_diff}
C {devices/lab_pin.sym} 660 750 0 0 {name=l304 sig_type=std_logic lab=vb_diff}
N 740 720 740 690 {lab=cs2}
C {devices/lab_pin.sym} 740 690 0 1 {name=l305 sig_type=std_logic lab=cs2}
N 740 780 740 810 {lab=vss}
C {devices/lab_pin.sym} 740 810 0 1 {name=l306 sig_type=std_logic lab=vss}
N 740 750 840 750 {lab=vss}
C {devices/lab_pin.sym} 840 750 0 1 {name=l307 sig_type=std_logic lab=vss}
T {lower segment of xcs} 660 828 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=xsw
l=4u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ps=@ps ad=@ad pd=@pd"
as=0.051p
ps=0.98u
ad=0.051p
pd=0.98u
}
N 700 0 660 0 {lab=rst_b}
C {devices/lab_pin.sym} 660 0 0 0 {name=l21 sig_type=std_logic lab=rst_b}
N 740 -30 740 -60 {lab=vfl}
C {devices/lab_pin.sym} 740 -60 0 1 {name=l22 sig_type=std_logic lab=vfl}
N 740 30 740 60 {lab=vdiff}
C {devices/lab_pin.sym} 740 60 0 1 {name=l23 sig_type=std_logic lab=vdiff}
N 740 0 840 0 {lab=vdd}
C {devices/lab_pin.sym} 840 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {4 um: its off channel saturates near 1 fA
once vtw has moved, so no dummies are needed} 660 78 0 0 0.25 0.25 {layer=8}
T {leakage twin} 1040 -230 0 0 0.4 0.4 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 1100 0 0 0 {name=xc2t
model=cap_cmim
w=4.5e-6
l=5.5e-6
m=3
spiceprefix=""
}
N 1100 -30 1100 -60 {lab=vtw}
C {devices/lab_pin.sym} 1100 -60 0 1 {name=l29 sig_type=std_logic lab=vtw}
N 1100 30 1100 60 {lab=vflt}
C {devices/lab_pin.sym} 1100 60 0 1 {name=l30 sig_type=std_logic lab=vflt}
T {C2t = 3 units: vtw falls 0.35 V in 100 ms at
ff 70 C; at 2 units the current source's output
conductance leaves 8 mV on vdiff} 1040 78 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 1100 250 0 0 {name=xcx
model=cap_cmim
w=4.5e-6
l=5.5e-6
m=3
spiceprefix=""
}
N 1100 220 1100 190 {lab=vtw}
C {devices/lab_pin.sym} 1100 190 0 1 {name=l31 sig_type=std_logic lab=vtw}
N 1100 280 1100 310 {lab=vfl}
C {devices/lab_pin.sym} 1100 310 0 1 {name=l32 sig_type=std_logic lab=vfl}
T {Cx = C2t: returns the twin's charge to vfl} 1040 328 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 0 0 0 {name=xint
l=4u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N 1440 0 1400 0 {lab=vflt}
C {devices/lab_pin.sym} 1400 0 0 0 {name=l33 sig_type=std_logic lab=vflt}
N 1480 -30 1480 -60 {lab=vdd}
C {devices/lab_pin.sym} 1480 -60 0 1 {name=l34 sig_type=std_logic lab=vdd}
N 1480 30 1480 60 {lab=dpt}
C {devices/lab_pin.sym} 1480 60 0 1 {name=l35 sig_type=std_logic lab=dpt}
N 1480 0 1580 0 {lab=vdd}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {matches xin} 1400 78 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 250 0 0 {name=xcast
l=1u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N 1440 250 1400 250 {lab=vcasp}
C {devices/lab_pin.sym} 1400 250 0 0 {name=l37 sig_type=std_logic lab=vcasp}
N 1480 220 1480 190 {lab=dpt}
C {devices/lab_pin.sym} 1480 190 0 1 {name=l38 sig_type=std_logic lab=dpt}
N 1480 280 1480 310 {lab=vtw}
C {devices/lab_pin.sym} 1480 310 0 1 {name=l39 sig_type=std_logic lab=vtw}
N 1480 250 1580 250 {lab=vdd}
C {devices/lab_pin.sym} 1580 250 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {matches xcas} 1400 328 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 500 0 0 {name=xcstc
l=4u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 1440 500 1400 500 {lab=vb_diff}
C {devices/lab_pin.sym} 1400 500 0 0 {name=l41 sig_type=std_logic lab=vb_diff}
N 1480 470 1480 440 {lab=vtw}
C {devices/lab_pin.sym} 1480 440 0 1 {name=l42 sig_type=std_logic lab=vtw}
N 1480 530 1480 560 {lab=cst}
C {devices/lab_pin.sym} 1480 560 0 1 {name=l43 sig_type=std_logic lab=cst}
N 1480 500 1580 500 {lab=vss}
C {devices/lab_pin.sym} 1580 500 0 1 {name=l44 sig_type=std_logic lab=vss}
T {matches xcsc} 1400 578 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 750 0 0 {name=xcst
l=8u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 1440 750 1400 750 {lab=vb_diff}
C {devices/lab_pin.sym} 1400 750 0 0 {name=l308 sig_type=std_logic lab=vb_diff}
N 1480 720 1480 690 {lab=cst}
C {devices/lab_pin.sym} 1480 690 0 1 {name=l309 sig_type=std_logic lab=cst}
N 1480 780 1480 810 {lab=cst2}
C {devices/lab_pin.sym} 1480 810 0 1 {name=l310 sig_type=std_logic lab=cst2}
N 1480 750 1580 750 {lab=vss}
C {devices/lab_pin.sym} 1580 750 0 1 {name=l311 sig_type=std_logic lab=vss}
T {matches xcs} 1400 828 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 750 0 0 {name=xcst2
l=8u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=""
}
N 1800 750 1760 750 {lab=vb_diff}
C {devices/lab_pin.sym} 1760 750 0 0 {name=l312 sig_type=std_logic lab=vb_diff}
N 1840 720 1840 690 {lab=cst2}
C {devices/lab_pin.sym} 1840 690 0 1 {name=l313 sig_type=std_logic lab=cst2}
N 1840 780 1840 810 {lab=vss}
C {devices/lab_pin.sym} 1840 810 0 1 {name=l314 sig_type=std_logic lab=vss}
N 1840 750 1940 750 {lab=vss}
C {devices/lab_pin.sym} 1940 750 0 1 {name=l315 sig_type=std_logic lab=vss}
T {matches xcs2} 1760 828 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 0 0 0 {name=xswt
l=4u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ps=@ps ad=@ad pd=@pd"
as=0.051p
ps=0.98u
ad=0.051p
pd=0.98u
}
N 1800 0 1760 0 {lab=rst_b}
C {devices/lab_pin.sym} 1760 0 0 0 {name=l49 sig_type=std_logic lab=rst_b}
N 1840 -30 1840 -60 {lab=vflt}
C {devices/lab_pin.sym} 1840 -60 0 1 {name=l50 sig_type=std_logic lab=vflt}
N 1840 30 1840 60 {lab=vtw}
C {devices/lab_pin.sym} 1840 60 0 1 {name=l51 sig_type=std_logic lab=vtw}
N 1840 0 1940 0 {lab=vdd}
C {devices/lab_pin.sym} 1940 0 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {matches xsw} 1760 78 0 0 0.25 0.25 {layer=8}
