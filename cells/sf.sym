v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -40 80 -40 80 20 -80 20 -80 -40 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
L 4 0 -60 0 -40 {}
T {vdd} 5 -37 0 0 0.2 0.2 {}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
L 4 0 20 0 40 {}
T {vss} 5 5 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vpre dir=in}
L 4 -100 -20 -80 -20 {}
T {vpre} -75 -26 0 0 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=vsf dir=out}
L 4 80 -20 100 -20 {}
T {vsf} 75 -26 0 1 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vb_sf dir=in}
L 4 -100 0 -80 0 {}
T {vb_sf} -75 -6 0 0 0.2 0.2 {}
T {@symname} 10 25 0 0 0.25 0.25 {}
T {@name} -80 -58 0 0 0.25 0.25 {}
