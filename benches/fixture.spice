* Bench around one pixel: photodiode and acknowledge
.include array.spice

.param t_hold = 1m

* photodiode: light is the bench's relative intensity, 1 = iph
bphoto pd 0 i = {iph}*v(light)
bdark pd 0 i = 1f*pwr(2, (temper - 25)/8)
cpd pd 0 100f

* acknowledge: high 2 us after either request falls, low 2 us after both are released,
* and held high from t = 0 to t_hold so that every window starts from a reset
vhold hold 0 pwl(0 {vdd} {t_hold} {vdd} {t_hold + 10n} 0)
aseen [nreq_on nreq_off hold] [d_on d_off d_hold] seen
.model seen adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd})
aidle [d_on d_off] d_idle idle
.model idle d_and(rise_delay=1n fall_delay=1n)
await d_idle d_busy await
.model await d_inverter(rise_delay=2u fall_delay=2u)
agrant [d_busy d_hold] d_ack grant
.model grant d_or(rise_delay=1n fall_delay=1n)
adrive [d_ack] [ack_src] drive
.model drive dac_bridge(out_low=0 out_high={vdd} t_rise=10n t_fall=10n)
rack ack_src ack 1k

xdut vdd 0 pd vb_pr vcas vs vb_sf vb_diff vcasp vb_on vb_off vb_refr ack nreq_on nreq_off pixel
