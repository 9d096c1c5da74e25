* diffamp with a device the table does not allow
* expect: reject not a kit model
.subckt diffamp vdd vss vsf vdiff rst_b vb_diff vcasp
xc1 vsf vfl cap_cmim w=4e-6 l=4e-6 m=20
xc2 vfl vdiff cap_cmim w=4e-6 l=4e-6 m=1
xin vdiff vfl vdd vdd sg13_hv_pmos w=0.3u l=4u ng=1 m=1
xcs vdiff vb_diff vss vss sg13_lv_nmos w=1u l=8u ng=1 m=1
xswp vdiff rst_b vfl vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
.ends
