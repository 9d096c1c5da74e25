* edges one way: nreq_on only rises, nreq_off only falls, ack only rises
* expect: on_events=0 off_events=1 handshakes=0
vvdd vdd 0 1.2
von nreq_on 0 pwl(0 0 30u 0 30.01u 1.2)
voff nreq_off 0 pwl(0 1.2 40u 1.2 40.01u 0)
vack ack 0 pwl(0 0 50u 0 50.01u 1.2)
rvdd vdd 0 1meg
ron nreq_on 0 1meg
roff nreq_off 0 1meg
rack ack 0 1meg

.control
tran 0.1u 100u
let win_from = 0
let win_to = 100u
.include events.spice
print on_events off_events handshakes
.endc
.end
