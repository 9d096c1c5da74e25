* power: static supply power from the pixel's own vdd, constant light, no event
.include ../cells/pixel.spice
.include fixture.spice

vlight light 0 dc 1

.control
.include ground.spice
save v(vdd_v) v(ack_v) v(nreq_on_v) v(nreq_off_v) i(vdd)
tran 1u 10m 0 20u
let win_from = release_at
let win_to = 10m
.include events.spice
meas tran i_supply avg i(vdd) from=5m to=10m
meas tran v_supply avg v(vdd_v) from=5m to=10m
let power_nw = -1e9*i_supply*v_supply
let idle_events = on_events + off_events
print power_nw idle_events
.endc
.end
