v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -260 -60 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -260 -20 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -240 20 0 0 {name=p3 lab=vpre}
C {devices/opin.sym} -260 60 0 0 {name=p4 lab=vsf}
C {devices/ipin.sym} -240 100 0 0 {name=p5 lab=vb_sf}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=xsfb1
l=10u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N -20 0 -60 0 {lab=vb_sf}
C {devices/lab_pin.sym} -60 0 0 0 {name=l1 sig_type=std_logic lab=vb_sf}
N 20 -30 20 -60 {lab=vdd}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l2 sig_type=std_logic lab=vdd}
N 20 30 20 60 {lab=sfm}
C {devices/lab_pin.sym} 20 60 0 1 {name=l3 sig_type=std_logic lab=sfm}
N 20 0 120 0 {lab=vdd}
C {devices/lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {xsfb1/xsfb2: two 0.3 x 10 um in series, long
and narrow: 15 pA into C1 sets the one dominant
pole of the front end near 100 Hz; 6 um2 for
flicker} -60 78 0 0 0.25 0.25 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=xsfb2
l=10u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N 340 0 300 0 {lab=vb_sf}
C {devices/lab_pin.sym} 300 0 0 0 {name=l11 sig_type=std_logic lab=vb_sf}
N 380 -30 380 -60 {lab=sfm}
C {devices/lab_pin.sym} 380 -60 0 1 {name=l12 sig_type=std_logic lab=sfm}
N 380 30 380 60 {lab=vsf}
C {devices/lab_pin.sym} 380 60 0 1 {name=l13 sig_type=std_logic lab=vsf}
N 380 0 480 0 {lab=vdd}
C {devices/lab_pin.sym} 480 0 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=xsf
l=1.4u
w=1.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=""
}
N -20 250 -60 250 {lab=vpre}
C {devices/lab_pin.sym} -60 250 0 0 {name=l5 sig_type=std_logic lab=vpre}
N 20 220 20 190 {lab=vsf}
C {devices/lab_pin.sym} 20 190 0 1 {name=l6 sig_type=std_logic lab=vsf}
N 20 280 20 310 {lab=vss}
C {devices/lab_pin.sym} 20 310 0 1 {name=l7 sig_type=std_logic lab=vss}
N 20 250 120 250 {lab=vsf}
C {devices/lab_pin.sym} 120 250 0 1 {name=l8 sig_type=std_logic lab=vsf}
T {well at source: gain near 1; 1.4 um square for flicker,
no larger: its junction leakage and capacitance on vsf
lower the pole at ff_hot} -60 328 0 0 0.25 0.25 {layer=8}
