* preamp with an ideal resistor for a load
* expect: reject ideal element
.subckt preamp vdd vss vpr vpre vs
rload vdd vpre 10meg
xpre vpre vpr vs vss sg13_lv_nmos w=0.3u l=0.5u ng=1 m=1
.ends
