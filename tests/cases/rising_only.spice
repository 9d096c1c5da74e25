* edges one way: nreq_on only rises, nreq_off only falls, ack only rises
* expect: on_events=0 off_events=1 handshakes=0
* vss at -1.3 V: read against ground, no line ever rises above half of vdd
vvss vss 0 -1.3
vvdd vdd vss 1.2
von nreq_on vss pwl(0 0 30u 0 30.01u 1.2)
voff nreq_off vss pwl(0 1.2 40u 1.2 40.01u 0)
vack ack vss pwl(0 0 50u 0 50.01u 1.2)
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
