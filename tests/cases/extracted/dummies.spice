* two shorted MIM dummies among real devices; the second has its plates named alike in upper case
.subckt cell a b vss
X0 a a cap_cmim l=2u w=18.93u
X1 b a cap_cmim l=5.5u w=4.5u
X2 vss a vss vss sg13_lv_nmos w=2.2u l=1u
x3 B B cap_cmim l=5.5u w=4.5u
C0 a b 1.2e-16
.ends cell
