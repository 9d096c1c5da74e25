* start-up: vdd ramps 0 to 1.2 V over 100 us; lines that follow it up are no events
* expect: on_events=2 off_events=1 handshakes=1
* on follows vdd, falls 150u 170u; off follows vdd, falls to 0 at 40u (vdd 0.48 V), rejoins at 45u
* ack follows vdd, falls 120u; a fixed 0.6 V threshold would miss the OFF fall at 40u
* vss at -1.3 V: read against ground, no line ever rises above half of vdd
vvss vss 0 -1.3
vvdd vdd vss pwl(0 0 100u 1.2)
von nreq_on vss pwl(0 0 100u 1.2 150u 1.2 150.01u 0 160u 0 160.01u 1.2 170u 1.2 170.01u 0
+ 180u 0 180.01u 1.2)
voff nreq_off vss pwl(0 0 40u 0.48 40.01u 0 45u 0 45.01u 0.54 100u 1.2)
vack ack vss pwl(0 0 100u 1.2 120u 1.2 120.01u 0)
rvdd vdd vss 1meg
ron nreq_on vss 1meg
roff nreq_off vss 1meg
rack ack vss 1meg

* probes against vss, as in the fixture
bvdd_v vdd_v 0 v = v(vdd, vss)
back_v ack_v 0 v = v(ack, vss)
bon_v nreq_on_v 0 v = v(nreq_on, vss)
boff_v nreq_off_v 0 v = v(nreq_off, vss)

.control
tran 0.1u 200u
let win_from = 0
let win_to = 200u
.include events.spice
print on_events off_events handshakes
.endc
.end
