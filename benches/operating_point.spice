* Bias currents and Vs of each corner, picked by corner_id (0 tt, 1 ss_cold, 2 ff_hot)

* photoreceptor load and cascode
* Per-corner currents: 500 nA at ff_hot lifts vpd so that vpr keeps 8 UT above the amplifier's
* and the cascode's 4 UT each; 30 nA at ss_cold keeps vpr low for the preamplifier's Vds and
* still damps the loop at 200 pA. The cascode bias follows, so that the amplifier keeps 5 UT or more.
.param i_pr = {corner_id == 1 ? 30n : corner_id == 2 ? 500n : 40n}
.param i_cas = {corner_id == 1 ? 0.5n : corner_id == 2 ? 60n : 2n}

* follower: one dominant pole near 100 Hz with C1
.param i_sf = 15p

* differencing amplifier and comparators, per copy
* 8 nA at ff_hot gives the 0.15 x 4 um input a Vsg of 0.28 V, which holds the reset switch off
* and leaves the cascode 4 UT and 50 mV of ON room. 4 nA elsewhere settles the reset in 3 us.
.param i_diff = {corner_id == 2 ? 8n : 4n}
.param i_casp = {0.8*i_diff}

* Comparator ratios per corner, placed on the threshold bench's figures: OFF about 2 % from the
* settled reset level and ON about 4.3 % at tt; the release leaves vdiff several mV under its held
* level, most at ff_hot, and the ratios include that.
.param i_on = {i_diff/(corner_id == 0 ? 4.6 : 4.4)}
.param i_off = {(corner_id == 1 ? 2.00 : corner_id == 2 ? 2.07 : 2.16)*i_diff}

* refractory time
.param i_refr = {corner_id == 2 ? 1.25n : 0.5n}

* preamplifier source, which sets its current
* v_s holds at the corner's own temperature t_s: at 20 pA about 2.4 nA at tt, 70 pA at ss_cold
* (headroom) and 34 nA at ff_hot (49 nA at 1.32 V), where the wide diodes need the current to
* stay saturated. Vs falls by 1.8 mV/K away from t_s (array.spice), because vpr falls about
* 2.3 mV/K at 20 pA: this keeps the preamplifier's gain between 1.8 and 2.1 at 0 and 70 C on
* every process.
.param v_s = {corner_id == 1 ? 0.51 : corner_id == 2 ? 0.26 : 0.34}
.param t_s = {corner_id == 1 ? 0 : corner_id == 2 ? 70 : 25}
.param dvs_dtemp = -1.8m
