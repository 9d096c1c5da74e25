* a device continued on a second line, which the filter does not read
.subckt cell a b
X0 a b cap_cmim
+ l=5.5u w=4.5u
.ends cell
