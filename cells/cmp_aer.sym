v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -70 80 -70 80 50 -80 50 -80 -70 {}
B 5 -2.5 -92.5 2.5 -87.5 {name=vdd dir=inout}
L 4 0 -90 0 -70 {}
T {vdd} 5 -67 0 0 0.2 0.2 {}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
L 4 0 50 0 70 {}
T {vss} 5 35 0 0 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=vdiff dir=in}
L 4 -100 -50 -80 -50 {}
T {vdiff} -75 -56 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=ack dir=in}
L 4 -100 -30 -80 -30 {}
T {ack} -75 -36 0 0 0.2 0.2 {}
B 5 97.5 -52.5 102.5 -47.5 {name=nreq_on dir=out}
L 4 80 -50 100 -50 {}
T {nreq_on} 75 -56 0 1 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=nreq_off dir=out}
L 4 80 -30 100 -30 {}
T {nreq_off} 75 -36 0 1 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=rst_b dir=out}
L 4 80 -10 100 -10 {}
T {rst_b} 75 -16 0 1 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=vb_on dir=in}
L 4 -100 -10 -80 -10 {}
T {vb_on} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=vb_off dir=in}
L 4 -100 10 -80 10 {}
T {vb_off} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=vb_refr dir=in}
L 4 -100 30 -80 30 {}
T {vb_refr} -75 24 0 0 0.2 0.2 {}
T {@symname} 10 55 0 0 0.25 0.25 {}
T {@name} -80 -88 0 0 0.25 0.25 {}
