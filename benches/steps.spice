* steps: -6, +10, +1 and -1 % steps at 2 ms, events counted over 20 ms, each from its own reset
.include ../cells/pixel.spice
.include fixture.spice

.param step = -6
vlight light 0 pwl(0 1 2m 1 2.01m {1 + step/100})

.control
* reset clears the save list, so each run names its vectors again
save v(vdd) v(ack) v(nreq_on) v(nreq_off)
let win_from = 2m
let win_to = 22m

tran 1u 22m 0 10u
.include events.spice
set down6_off = "$&off_events"
set down6_on = "$&on_events"

alterparam step=10
reset
save v(vdd) v(ack) v(nreq_on) v(nreq_off)
tran 1u 22m 0 10u
.include events.spice
set up10_on = "$&on_events"
set up10_off = "$&off_events"

alterparam step=1
reset
save v(vdd) v(ack) v(nreq_on) v(nreq_off)
tran 1u 22m 0 10u
.include events.spice
let either = on_events + off_events
set up1_events = "$&either"

alterparam step=-1
reset
save v(vdd) v(ack) v(nreq_on) v(nreq_off)
tran 1u 22m 0 10u
.include events.spice
let either = on_events + off_events
set down1_events = "$&either"

* each transient has its own plot, so the counts travel as variables
echo "down6_off = $down6_off"
echo "down6_on = $down6_on"
echo "up10_on = $up10_on"
echo "up10_off = $up10_off"
echo "up1_events = $up1_events"
echo "down1_events = $down1_events"
.endc
.end
