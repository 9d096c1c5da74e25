* Bench around one pixel: photodiode, acknowledge, request lines held up in reset, ground at vsf
.include array.spice

* The reset is held 4 ms, for the operating point's own error on vsf (below) to die away, and the
* stimulus comes 7 ms after the release: at ff_hot the release kicks vsf by about 0.3 mV, and the
* 15 pA follower takes that long to bring vsf within 10 uV per millisecond of its level.
.param t_hold = 4m
.csparam release_at = {t_hold}
.param t_step = 11m
.csparam step_at = {t_step}

* photodiode: light is the bench's relative intensity, 1 = iph
bphoto pd vss i = {iph}*v(light)
bdark pd vss i = 1f*pwr(2, (temper - 25)/8)
cpd pd vss 100f

* acknowledge: high 2 us after either request falls, low 2 us after both are released, with
* 100 ns edges, and held high from t = 0 to t_hold so that every window starts from a reset. The
* bridges see and drive the lines against vss through linear copies. With 10 ns edges, XSPICE's
* differential ports or behavioural copies, some trials stopped on "timestep too small" at an edge.
vhold hold vss pwl(0 {vdd} {t_hold} {vdd} {t_hold + 10n} 0)
eon_seen on_seen 0 nreq_on vss 1
eoff_seen off_seen 0 nreq_off vss 1
ehold_seen hold_seen 0 hold vss 1
aseen [on_seen off_seen hold_seen] [d_on d_off d_hold] seen
.model seen adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd})
aidle [d_on d_off] d_idle idle
.model idle d_and(rise_delay=1n fall_delay=1n)
await d_idle d_busy await
.model await d_inverter(rise_delay=2u fall_delay=2u)
agrant [d_busy d_hold] d_ack grant
.model grant d_or(rise_delay=1n fall_delay=1n)
adrive [d_ack] [ack_drive] drive
.model drive dac_bridge(out_low=0 out_high={vdd} t_rise=100n t_fall=100n)
eack ack_src vss ack_drive 0 1
rack ack_src ack 1k

* The request lines are pulled to vreq through 100 Ohm while the reset is held, so that every run
* starts from the pixel's reset state: a good pixel is there anyway (ack high holds it in reset,
* and its requests are off, so next to no current flows), and a pixel whose reset does not follow the
* acknowledge starts there too, where ngspice finds its operating point. Without it the
* reset_from_request fault's pixel had no operating point, and that fault went uncaught. The
* conductance scales with hold, which is exactly 0 V after t_hold + 10 ns, so from there on the
* sources carry nothing and add nothing to the matrix that changes (design notes, "Starting from
* the reset state").
bpre_on vreq nreq_on i = 10m*v(hold, vss)/{vdd}*v(vreq, nreq_on)
bpre_off vreq nreq_off i = 10m*v(hold, vss)/{vdd}*v(vreq, nreq_off)

xdut vdd vss pd vb_pr vcas vs vb_sf vb_diff vcasp vb_on vb_off vb_refr ack nreq_on nreq_off pixel

* Ground at vsf. ngspice solves absolute node voltages, and vsf, the follower's 2.6 GOhm node,
* carries the 20 C1 units, each with the kit's 55 mOhm in series: with vsf 1 V above ground the
* rounding of those 18 S terms is a few tenths of a pA, as large as the follower's own currents.
* The operating point is solved with vss at 0 V, where it converges for every mismatch sample;
* vground then moves vss down by v_ref over the first 10 us of a transient, v_ref being vsf's level
* in that operating point (benches/ground.spice), so that vsf sits within a fraction of a mV of
* the simulator's 0 V. The source moves only the ground: nothing of the circuit returns to node 0,
* and every bench reads its nets against vss.
.param v_ref = 0
vground vss 0 pwl(0 0 10u {-v_ref})

* the nets that the benches watch, against vss
evdd_v vdd_v 0 vdd vss 1
eack_v ack_v 0 ack vss 1
eon_v nreq_on_v 0 nreq_on vss 1
eoff_v nreq_off_v 0 nreq_off vss 1
