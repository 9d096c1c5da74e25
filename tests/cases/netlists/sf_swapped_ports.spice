* sf with input and output swapped in the port list, split over a continuation
* expect: reject port order
.subckt sf vdd vss vsf
+ vpre vb_sf
xsfb vsf vb_sf vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 m=1
xsf vss vpre vsf vsf sg13_lv_pmos w=1u l=1u ng=1 m=1
.ends
