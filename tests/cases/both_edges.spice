* whole pulses: counting both edges would read 6, 4 and 8
* expect: on_events=3 off_events=2 handshakes=4
* on falls 10u 30u 50u; off falls 20u 60u; ack falls 17u 27u 37u 57u
* vss at -1.3 V: read against ground, no line ever rises above half of vdd
vvss vss 0 -1.3
vvdd vdd vss 1.2
von nreq_on vss pwl(0 1.2 10u 1.2 10.01u 0 15u 0 15.01u 1.2 30u 1.2 30.01u 0 35u 0 35.01u 1.2
+ 50u 1.2 50.01u 0 55u 0 55.01u 1.2)
voff nreq_off vss pwl(0 1.2 20u 1.2 20.01u 0 25u 0 25.01u 1.2 60u 1.2 60.01u 0 65u 0 65.01u 1.2)
vack ack vss pwl(0 0 12u 0 12.01u 1.2 17u 1.2 17.01u 0 22u 0 22.01u 1.2 27u 1.2 27.01u 0
+ 32u 0 32.01u 1.2 37u 1.2 37.01u 0 52u 0 52.01u 1.2 57u 1.2 57.01u 0)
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
tran 0.1u 100u
let win_from = 0
let win_to = 100u
.include events.spice
print on_events off_events handshakes
.endc
.end
