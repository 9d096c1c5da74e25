v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -60 80 -60 80 40 -80 40 -80 -60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
L 4 0 -80 0 -60 {}
T {vdd} 5 -57 0 0 0.2 0.2 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
L 4 0 40 0 60 {}
T {vss} 5 25 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vsf dir=in}
L 4 -100 -40 -80 -40 {}
T {vsf} -75 -46 0 0 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=vdiff dir=out}
L 4 80 -40 100 -40 {}
T {vdiff} 75 -46 0 1 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=rst_b dir=in}
L 4 -100 -20 -80 -20 {}
T {rst_b} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vb_diff dir=in}
L 4 -100 0 -80 0 {}
T {vb_diff} -75 -6 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=vcasp dir=in}
L 4 80 0 100 0 {}
T {vcasp} 75 -6 0 1 0.2 0.2 {}
T {@symname} 10 45 0 0 0.25 0.25 {}
T {@name} -80 -78 0 0 0.25 0.25 {}
