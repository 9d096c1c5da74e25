* Bias currents and Vs of each corner, picked by corner_id (0 tt, 1 ss_cold, 2 ff_hot)

* photoreceptor load and cascode
.param i_pr = 30n
.param i_cas = {corner_id == 1 ? 0.5n : corner_id == 2 ? 20n : 2n}

* follower: pole near 600 Hz with C1, and C1 charged within the 5 ms power-on reset
.param i_sf = 60p

* differencing amplifier and comparators, per copy
* ff_hot takes more current so that the input's Vsg, which holds the reset switch off, is 0.3 V
.param i_diff = {corner_id == 2 ? 5n : 2n}
.param i_casp = {2.4*i_diff}
.param i_on = 0.4n
.param i_off = 5n

* refractory time
.param i_refr = 0.5n

* preamplifier source, which sets its current
.param v_s = {corner_id == 1 ? 0.30 : corner_id == 2 ? 0.20 : 0.22}
