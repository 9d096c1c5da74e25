* nreq_off not saved: the run must fail
* expect: error nreq_off
* off falls 10u (before), 30u 50u, 90u (after); on falls 40u; ack falls 16u, 38u 48u 58u, 97u
* vss at -1.3 V: read against ground, no line ever rises above half of vdd
vvss vss 0 -1.3
vvdd vdd vss 1.2
von nreq_on vss pwl(0 1.2 40u 1.2 40.01u 0 46u 0 46.01u 1.2)
vack ack vss pwl(0 0 12u 0 12.01u 1.2 16u 1.2 16.01u 0 32u 0 32.01u 1.2 38u 1.2 38.01u 0
+ 42u 0 42.01u 1.2 48u 1.2 48.01u 0 52u 0 52.01u 1.2 58u 1.2 58.01u 0
+ 92u 0 92.01u 1.2 97u 1.2 97.01u 0)
rvdd vdd vss 1meg
ron nreq_on vss 1meg
rack ack vss 1meg
voff nreq_off vss pwl(0 1.2 10u 1.2 10.01u 0 14u 0 14.01u 1.2 30u 1.2 30.01u 0 36u 0 36.01u 1.2
+ 50u 1.2 50.01u 0 56u 0 56.01u 1.2 90u 1.2 90.01u 0 95u 0 95.01u 1.2)
roff nreq_off vss 1meg

* probes against vss, as in the fixture
bvdd_v vdd_v 0 v = v(vdd, vss)
back_v ack_v 0 v = v(ack, vss)
bon_v nreq_on_v 0 v = v(nreq_on, vss)
boff_v nreq_off_v 0 v = v(nreq_off, vss)

.control
save v(vdd_v) v(ack_v) v(nreq_on_v)
tran 0.1u 100u
let win_from = 20u
let win_to = 80u
.include events.spice
print on_events off_events handshakes
.endc
.end
