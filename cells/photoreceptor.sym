v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -50 80 -50 80 30 -80 30 -80 -50 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
L 4 0 -70 0 -50 {}
T {vdd} 5 -47 0 0 0.2 0.2 {}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout}
L 4 0 30 0 50 {}
T {vss} 5 15 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=pd dir=inout}
L 4 -100 -30 -80 -30 {}
T {pd} -75 -36 0 0 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=vpr dir=out}
L 4 80 -30 100 -30 {}
T {vpr} 75 -36 0 1 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=vb_pr dir=in}
L 4 -100 -10 -80 -10 {}
T {vb_pr} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=vcas dir=in}
L 4 -100 10 -80 10 {}
T {vcas} -75 4 0 0 0.2 0.2 {}
T {@symname} 10 35 0 0 0.25 0.25 {}
T {@name} -80 -68 0 0 0.25 0.25 {}
