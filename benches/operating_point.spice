* Bias currents and Vs of each corner, picked by corner_id (0 tt, 1 ss_cold, 2 ff_hot)

* photoreceptor load and cascode
.param i_pr = 30n
.param i_cas = {corner_id == 1 ? 0.5n : corner_id == 2 ? 20n : 2n}

* follower: pole near 600 Hz with C1, and C1 charged within the 5 ms power-on reset
.param i_sf = 60p

* differencing amplifier and comparators, per copy
.param i_diff = 2n
.param i_casp = 2n
.param i_on = {i_diff/8.5}
.param i_off = {0.86*i_diff}

* refractory time
.param i_refr = {i_diff/4}

* preamplifier source, which sets its current
.param v_s = {corner_id == 1 ? 0.30 : corner_id == 2 ? 0.20 : 0.22}
