# Design notes

Failures met while the first cut was brought up, each with its cause and what was done. Figures
are from the schematic at tt unless a corner is named, and from `signoff sim` runs of the bench
named beside them.

## Photoreceptor stuck at the supply

The first operating point put vpr at vdd. The cascode bias came from one long diode-connected
nFET at 5 nA, which gave 0.18 V, so the cascode was off and nothing pulled vpr down. The cascode
bias is now two short diode-connected nFETs in series, at a current picked per corner in the
operating point (2 nA at tt). vpr now sits at 0.30 V at tt and the amplifier's drain at 0.17 V.

## Floating node drifting at tens of fA

With a 0.6 um x 7 um input pFET and a 2.24 um x 2.24 um unit capacitor (C2 = 7.9 fF), the
function bench gave 79 handshakes for one -6 % step at tt: the pixel fired at every refractory
period. vdiff fell by 16 mV in 0.8 ms after each reset. A probe of each device on vfl showed the
cause: gate-edge tunnelling of the thin-oxide input pFET, 210 fA into vfl at tt (it scales with
gate width at these biases, about 65 fA per um at Vsg = 0.2 V and 25 C, five times that at 70 C).
The off nFET switch pulls current out of vfl (58 fA at tt, 840 fA at ff_hot and 1.32 V, mostly
gate-induced drain leakage), and the off pFET switch adds 12 to 80 fA in.

What was done: the input pFET is now minimum width (0.15 um x 4 um), and the unit capacitor is
4 um x 4 um (C2 = 24.6 fF, C1 = 493 fF), which scales the drift down by three. The vfl_leak
bench now reads +17 fA at 1.32 V and -23 fA at 1.08 V (tt). That is still far outside the
budget of 0.9 fA toward ON and 2.8 fA toward OFF, and it is listed as open. Thin-oxide
devices on the floating node leak tens of fA in this kit, so the budget can't be met by sizing
alone. Left to try: a larger unit capacitor within the area, gating the switch's nFET to a
level above vss when it is off (less drain-induced leakage), and a cancelling device.

## Comparator currents four times too large

The comparators are four copies of the diffamp's input and source. The first bias masters were
given the total comparator current, but each copy mirrors the master's full current, so the
OFF comparator drew 60 nA against 8 nA through its pFETs and never tripped on a -6 % step. The
masters now carry the current of one copy.

## Acknowledge stuck half-way

The bench's acknowledge sat at vdd/2 for several microseconds after each request, and the
handshake count read 8 instead of 2. The request line rises at 100 nA into 1 pF, so it spends
about 5 us between 30 % and 70 % of vdd, where the bench's analog-to-digital bridge gives an
unknown state and its digital-to-analog bridge drives vdd/2. The bridge now has one threshold
at vdd/2.

## Handshake check that stopped at once

The staircase stops at the first request and then resumes for 200 us to let the handshake
finish. The stop condition stayed armed, so the resumed run stopped at once and every
handshake looked unfinished. Breakpoints are now deleted before the run resumes.

## Reset settling that counted the switch opening

reset_settle first read 30 us, which was the whole reset: the level was taken when rst fell,
after rst_b had already begun to open the pFET half of the switch. The level is now taken 2 us
before the switch's gates move. The bench reads 1.0 us at tt.

## Transients twenty times slower than needed

With reltol = 1e-4 the follower node (tens of pA into C1) jittered by a few uV from step to
step, and the time step collapsed to about 3 us: 30 ms took 86 s. With reltol = 1e-3 and
vntol = 0.1 uV the same run took 0.4 s, and vdiff agreed with the tight run within 1 mV (two
stairs of 0.05 %). The benches use the looser setting; vfl_leak, which reads a drift of about
1 mV, sets reltol = 1e-5 in its own deck.

## Front end slower than the power-on reset

With the follower at 20 pA (a pole near 200 Hz into C1) the startup bench read 8 requests after
the 5 ms power-on reset: vsf slews at 40 mV/ms from where the supply ramp leaves it and was
still 15 mV short when the reset ended. The follower now runs at 60 pA (a pole near 600 Hz),
which brings vsf in within about 2 ms.

## Open: the photoreceptor at ff_hot

At ff_hot the photoreceptor's feedback nFET needs a negative Vgs for 20 pA (these nFETs leak
about 0.2 nA at Vgs = 0 at 70 C), so vpr falls to 0.04 V, below the cascode's knee, and the
preamplifier, whose source is 0.2 V, is off. The chain's gain collapses there. This is open.

## Second pass: corners, the floating node and the band

The notes below come from the work that closed the corners on the schematic. Each names the
bench and corner of the `signoff sim` run that showed it.

### Photoreceptor collapsed at ff_hot

At ff and 70 C no lv nFET of a few um2 reaches a usable Vgs at a few hundred nA, and the
feedback nFET needs a negative Vgs for 20 pA, so vpr sat at 0.04 V. A diode under the amplifier's
source gained nothing, because the amplifier's and the cascode's headroom count from that source
too. What worked is series stacks of minimum-length segments, each of which keeps its halo Vt: a
probe at ff 70 C and 300 nA needed 0.365 V for four 1/0.13 segments against 0.172 V for a single
1/0.52 device. The amplifier is now six 1/0.13 segments, the feedback nFET four 0.15/0.13
segments, and the photoreceptor current is set per corner (500 nA at ff_hot, 30 nA at ss_cold,
40 nA at tt). The headroom bench then gives vpr 0.51 V at ff_hot and 0.50 V at ff, 70 C, 1.08 V,
about 9 UT above the 8 UT that the amplifier and the cascode need.

### Long photoreceptor load rang

A 1/0.5 load gave 49 % overshoot at 200 pA and a 2/1 load 60 % (overshoot, ss_cold), because a
longer load raises the Early voltage and so the loop gain. The load is short and wide instead
(4/0.13), which keeps overshoot at 1 % at ss_cold and still gives flicker some gate area. With
3 nA of photoreceptor current at ss_cold the stacked amplifier also rang (38 %); 30 nA damps it.

### Preamplifier gain at ff_hot

2/0.5 diode pFETs gave a gain of 1.47 at ff_hot (preamp), because at about 1 nA they sat below
4 UT of Vsd. 2/0.13 diodes (a lower kp) and 11 nA of preamplifier current at ff_hot bring it to
1.87, within 1 % of 2 kn/kp from the same devices.

### Leakage twin, first pass

With a plain 1 x 8 um current source in the twin, the twin's current fell as its output vtw
moved, which left a 77 fA residual on vfl at ff, 70 C (drift). Each current source is now
self-cascoded (2 x 1 um over 1 x 8 um), which brought the residual to about 22 fA. With a
0.15 x 10 um input the gate tunnelling of the input alone was 550 fA at ff 70 C, which two units
of C2t could not hold for 100 ms (leakage, drift). Four units held it, but only just, and the
input's gate current dominates every other device on the node (doc/leakage.md).

### Reset settling read late

With 0.15 x 2 um reset switches and the twin, reset_settle read 26 to 29 us at tt against the
5 us budget. About 23 us of that was the bench: rst_b follows the slow refractory ramp, so it
starts to open the switch several us before rst falls, and the level read "2 us before rst
falls" was already 2 mV off the held one. The bench now reads the held level when rst_b has
risen by 10 mV. The 6.6 us left was real: the twin's mode (vfl against vtw, through Cx, between
two diode-connected nodes at 2 nA). With 4 nA in each half and the comparators' smaller gates on
vdiff it reads 3.1 us at tt, 2.1 us at ss_cold and 1.6 us at ff_hot (reset_settle).

### Leakage twin, second pass

- The leakage bench's device copies were still 10 um inputs after the cell had moved to 4 um, so
  it read 317 fA where the input passes about 160 fA. Its copies now follow the cell.
- With I_diff at 6 nA and the cascode bias at 2.4 I_diff, the twin's output started below the
  top of its range at ff_hot (twin margin -5 mV at the start of the hold). The cascode bias is
  now 0.8 I_diff, which puts the inputs' drains about 100 mV below vdd, and ff_hot runs 8 nA.
- With a 2 x 1 um upper device in each self-cascoded source the twin's input Vsg moved 3.3 mV as
  vtw fell, and drift at ff, 70 C, 1.08 V read 21 mV. An 8 x 4 um upper device cuts the output
  conductance from about 10 %/V to 3 %/V, and the same case reads 2.3 mV.
- The drift figures at the benches' reltol of 1e-3 were integration error: tt, 70 C, 1.08 V read
  10.7 mV at 1e-3 and 3.1 mV at 1e-5. The drift deck sets a tighter reltol.
- The dummy switches doubled the leak on each node (each passes about 115 fA at ff and 70 C,
  as much as the switch), while the channel current they were there to match is 1.1 fA for a
  4 um switch once vtw has moved 3 UT. They were taken out, and C2t = Cx went from two units to
  three: with two, drift at ff, 70 C, 1.08 V read 8.1 mV.
- One OFF ratio for every corner put OFF at 3.25 % at ff_hot, where the reset switch injects
  more, and the -3 % ramp then fired nothing. I_off is 1.25 I_diff at ff_hot and 1.5 I_diff
  elsewhere.

### Diffamp step bench

The first step bench drove vsf from a bench follower at 20 nA. Holding vsf that hard changes how
the reset switch's charge splits when it opens, and at tt and ff_hot the pixel then fired a
request right at the release, so the bench gave no figure. The fast source now joins vsf
through 1 Mohm and 100 pF at 1.5 ms, after the reset has settled.

### Threshold search

Mismatch samples at ss_cold stopped with "timestep too small" as the refractory node slowly
crossed the minimum-size inverter, at a 10 us step limit; the threshold trials now run at 5 us.
A trial that stopped early was first read as "no request", which would have moved the bracket
the wrong way; the search now checks where each trial ended and gives no figure otherwise.

### Noise of the front end

The first cut's front end had a 600 Hz band and minimum-size load, master and preamplifier
devices: noise 1.21 % over 1 to 100 Hz and 1.73 % over 1 Hz to 100 kHz at tt. Moving the one
dominant pole to about 95 Hz (the follower at 15 pA into C1) brought the full band to 0.70 to
0.78 %. Sizing for flicker then brought it to 0.48 to 0.53 % and the 1 to 100 Hz figure to 0.26
to 0.29 %, which meets the stretch row (noise, every corner). With every bias line then given the
array's 10 pF, the full run `signoff run signoff/pixel.toml` of 2026-12-19 (23:23) reads 0.43 to
0.47 % over the full band and 0.26 to 0.30 % over 1 to 100 Hz. The devices that moved, and why
they stopped where they did:

- A 12 x 2 um amplifier cut the gain per ln I at vpr at ff_hot from 37 to 27 mV, because its
  gate tunnelling out of pd adds to the current that the feedback carries. It stays at six
  1/0.13 segments, which still take about 2 pA out of pd at ff_hot.
- Wide diode pFETs lost preamplifier gain at ff_hot (1.42 at 8 um and 11 nA), for lack of
  Vsd at 70 C. 34 nA at ff_hot through Vs, and 2.4 um nFET segments that keep kn near 0.70,
  restore it. The wider nFET at the old Vs ran 2 to 6.7 nA at ss_cold and left 73 mV of Vds, so
  Vs went up at tt and ss_cold.
- The load could only grow in width: 16 um raised the overshoot at ss_cold to 6.7 %, 96 um to
  7.8 % even with the longer feedback stack, whose gate capacitance from vpr to pd damps the
  loop. 48 um gives 2.65 %.
- A 2 um square follower pFET put the band at ff_hot down to 84 Hz. It is 1.4 um square.

What is left is mostly white: the photodiode's shot noise (0.16 %), the same 2qI in the feedback
stack's channel (0.16 %) and the follower's channel noise on C1 (0.18 %), about 0.28 % together
over the full band whatever the flicker, and the differencing amplifier's noise in reset, which
reaches vsf through C1 above about 10 kHz (0.35 %). The full-band row is open, with its three
attempts in the open items.

ngspice gives per-device integrated noise totals for the kit's MOS models that are hundreds of
times too large, while the per-device densities are right and add up to the total. The noise
bench therefore integrates the densities itself and checks their sum against ngspice's total.

### Row 3 under mismatch

The first mismatch run of the twin (threshold, 30 samples at 1.08 V) gave OFF 1.04 to 1.93 % at
ss_cold with 5 samples firing OFF already at the 0.9 % bottom of the search, and at ff_hot 4 of
14 samples did so; the drift bench's sample 1 at ff_hot fired 9 requests in 100 ms of constant
light. A split of the spread by device group (copies of the kit's mismatch libraries in which one
group's variation is zeroed, 10 samples each, OFF distance and 20 ms move of vdiff) showed two
different causes:

- At ss_cold the offset sets the spread, mostly the input pFET's 2.9 mV (0.6 um2), and OFF sat
  only 15.5 mV (1.50 %) from reset, so a 6 mV offset already reached the bottom of the search.
- At ff_hot the leak left between the two halves is as large as the offset: the input's gate
  current follows its Vsg (about 1.2 %/mV at ff 70 C), so the inputs' and sources' mismatch
  leaves a few fA on vfl, several mV over a 20 ms trial. A larger input cuts the offset but
  raises this residual, since gate current times Vt sigma grows with the area.

The nominal OFF distance at ff_hot also moved with the supply, from the reset injection: with a
1 us rst_b edge, vdiff settled 12 mV (1.08 V) and 17 mV (1.32 V) above its held level, because
the twin over-cancels (vfl carries C1 and Cx, vflt almost nothing). What was done:

- rst_b now rises through a current source on vb_refr alone (xslow, its pull-up pFET removed),
  in 3 to 10 us, so the amplifiers absorb the switch's channel charge; the settled shift is now
  -0.1 to +1.5 mV. A first version that only starved the pull-up pFET stopped with "timestep too
  small" at the release in 4 of 40 probes.
- The current sources of both halves are two 2 x 8 um segments (32 um2), which took the
  sources' share of the OFF spread at ff_hot from 1.5 to 0.6 mV.
- OFF is placed per corner (I_off = 1.68 I_diff, 1.77 I_diff at ff_hot). At ff_hot it sits out at
  2.7 % (1.32 V) so that the samples that leak toward OFF still have a threshold; at 1.55 I_diff
  (1.90 %) sample 4 fired at 0.9 %.

Row 3 is now met at ss_cold (sigma 0.33 %, least margin 12.7 mV). At ff_hot 29 samples give
sigma 0.52 %, and sample 8 stops with "timestep too small" about 6 us into the slow release.
These are the third attempt at row 3 at ff_hot: the first cut fired no OFF there, the second
pass left 4 of 14 samples firing at 0.9 %. What limits it is the gate-current residual between
the halves; what is left to try is less I_diff at ff_hot (which costs ON room) or more
differencing gain from a larger C1/C2 (area).

### Drift of the floating node, three passes

The drift rows are the project's own budgets for the floating node (at most 8 mV over 100 ms,
net current -2.8 to +0.9 fA). Their figures over the three passes of the twin, from the drift
bench at 70 C and 1.08 V, and at ff_hot (1.32 V):

| pass | tt, 70 C | ff, 70 C | ff_hot | net current at ff_hot |
|---|---|---|---|---|
| first twin: 0.15 x 10 um inputs, C2t = 4 units, 2 x 1 um self-cascodes | 14.8 mV | 64 mV | no figure (requests) | no figure |
| second: 0.15 x 4 um inputs, C2t = 3 units, 8 x 4 um self-cascodes | 3.1 mV | 2.3 mV | 3.8 mV | +0.6 fA |
| third: lower source devices two 2 x 8 um segments, slow release of the switch | 8.9 mV | 6.2 mV | 9.4 mV | +3.2 fA |

The second pass met every drift row (its figures are from the drift deck at reltol 1e-5, ff_hot
from a copy of the deck run by hand). The third pass was made for row 3 and moved the nominal
drift back over the limit at tt and ff_hot; the cause is not traced yet. A likely suspect is the
slow release: the twin now starts its hold with a different share of the switch's charge, and
its output sits nearer the top of its range (twin margin 60.6 mV against 66 mV). The net current
at these levels also moves by about 1 fA with the simulator's tolerance (doc/leakage.md), so
that row is near what the bench can resolve.

## Third step: the drawn pixel

The pixel is drawn by layout/pixel.tcl in four blocks side by side under the capacitor array:
the front end (x 0 to 13.5 um), the matched core (13.5 to 35.5 um), the handshake logic (35.5
to 44.74 um) and the array over all of them, with a metal4 shield on vss between the blocks'
wiring (metal1 to metal3) and the array (metal5 and up). The failures below were met on the way,
each found by the kit's DRC deck, by LVS or by a run on the extracted netlist.

### Planning the array

Twenty-seven 5 x 5 um units and a dummy ring do not fit 45 um with the MIM rules: units on
different bottom-plate nets sit 1.44 um apart (0.6 um of metal5 around each MIM and the 0.24 um
that M5.e asks between wide plates), which leaves no room for a ring beside seven columns. The
units are now 4.5 x 5.5 um (1 % less area, the same perimeter), which fits seven columns and
five rows inside a ring of 1.64 um strips. The refractory capacitor was a 4 x 4 um MIM, and the
MIM layer has no room left for it. It is now the gate of a 2.2 x 1 um nFET (27 fF in inversion);
function_tt and reset_settle were rerun on the schematic before the change landed (3 handshakes,
2.56 us at tt).

### Floating node on a top plate

The kit's cap_cmim puts a 55 mOhm resistor in series with its first (top-plate) terminal. A
floating node on that side gathers a charge error in ngspice's transient. In a two-element test
an 820 fF MIM with its top plate floating moved 0.11 mV in 10 ms, and the same MIM the other way
round did not move; the error did not change with reltol or abstol and changed sign with the
integration method, so it is numerical. Three layouts ran into it:

- The first array put vfl and vflt on the top plates. On the extracted pixel the OFF threshold at
  tt moved from 1.9 % to 3.25 %, and the ON comparator fired at the bottom of the search, because
  vdiff ran up by 3.4 mV/ms after each reset.
- The second array put vfl on the bottom plates of C1 and Cx but kept C2 and C2t as before and
  tied the sixteen MIM dummies' plates both to vfl. Row 4 failed (2 events at tt, 70 C) and the
  -3 % ramp fired nothing: a shorted MIM dummy has the same series resistor, and the sixteen of
  them moved vfl by about 0.07 mV per 10 ms on 820 fF in the two-element test. The ramp fired
  again with the dummies taken out of the netlist.
- The drawn array now has the floating nodes on bottom plates only (C2 and C2t turned over, their
  top plates on vdiff and vtw), and `make extracted` leaves the shorted MIM dummies out of the
  netlist that the benches simulate (layout/shorted.tcl). A shorted capacitor carries no current,
  so the netlist is exact without them; LVS and the drawn configuration still see them.

### Twin balance

With vflt on the top plates of C2t, the vfl sheet surrounded the vtw island of C2t, and vfl saw
12.7 fF of wiring to vtw against 2.5 fF for vflt. The twin's output swings 0.35 V over a 100 ms
hold at ff_hot, so 10 fF of imbalance moves vdiff by about 85 mV: mismatch samples drifted 51 to
75 mV. With C2t turned over, vtw is on the top plates of both columns and sees mirror images:
3.5 fF to vfl against 2.4 fF to vflt.

### Reset settling and the reset level

vfl now carries 125 fF to the shield under its metal5 sheet, and the reset takes 9.6 us at tt,
7.7 us at ss_cold and 6.9 us at ff_hot against 5 us (2.4 to 2.6 us on the schematic). Attempts,
each on the extracted pixel at tt: twice the diffamp current gives 5.5 us (1.5 times: 6.8 us),
at about 45 nW more; scaling vfl's capacitance to the shield by 0.5, 0.25 and 0 gives 8.9, 8.5
and 7.6 us, so it is not the whole cause. The rest is the follower: the reset drags vsf with vfl
through C1, and the 15 pA follower brings it back over milliseconds. The same recovery moves the
reset level about 6 mV toward ON in the first milliseconds after release, which put the OFF
threshold at 1.47 % (tt); the OFF comparator's current ratio is now 1.88 (1.98 at ff_hot)
instead of 1.68 and 1.77.

### Solver

On the extracted pixel some transients stop with 'timestep too small' (node pd, or no cause
given) a few hundred microseconds after an event, near the slow release of the reset switch.
Which runs stop depends on the tolerances, not on the circuit: gmin 1e-15 (which the preamplifier
bench's operating point needs), itl4 100, abstol 1e-13 and reltol 5e-4 each carried some runs
and stopped others. The benches run at reltol 5e-4 and gmin 1e-15; the threshold search, whose
many trials hit it most, at reltol 1e-3 with itl4 100.

### Blocks

- Front end: the generator put the guard ring 0.22 um from the gate on the side without a poly
  contact (pSD.i, pSD.j, 49 errors); the ring is moved out by set_y_to_guard 0.32. The 10 um
  gates of the follower's bias pair have a metal1 contact strip along the whole gate, which a
  metal1 link touched (LVS short vb_sf to sfm); sfm is joined on metal2. The two diode wells
  did not fit 1.8 um apart (NW.b1) beside the bias pair's well, so the diodes are turned and
  stacked. Narrow via landings failed V1.c and M1.d until they were widened.
- Core: via patches of two sizes left metal2 slivers (M2.a) and came within 0.2 um of the next
  line (M2.b); the lines are now 0.22 um wide and enclose their vias. The generator's gate
  contact runs along the whole 4 um switch gate, which put rst_b metal 0.15 um from the switch's
  vfl contact; the switches now have their own short gate contact at the far end (2.7 um). The
  vdd riser ran under the vflt stack but not under vfl's, so it is mirrored.
- Logic: the 4 um gates also carry a contact strip along the gate, and a neighbour's gate line
  touched one (LVS: refr shorted to pslow); the slow pull-up has a row of its own. Terminal
  positions were taken half a grid step off the label, which left 5 nm slivers (M1.a); they are
  taken at the label's corner now. A pFET drain line passed 0.15 um under the gate strip (M1.b)
  and is drawn lower, and one n-well tap sat 0.2 um inside its well (NW.e, 0.24 um).
- Array: plates of different nets 1.41 um apart gave 0.21 um of metal5, under M5.e (0.24 um,
  which the deck checks only where both plates are wide); the columns moved out by 0.03 to
  0.06 um. The floorplan's ring put metal5 on the cell edge, which would join the sheets of
  neighbouring pixels; the side strips are 1.64 um wide and stay 0.3 um inside. C2's strap to
  its hole ended 0.49 um from the next MIM (MIM.e); it runs 0.2 um onto that unit, clear of its
  contact.
- Top level: a vdd run along the top edge, as first planned, would have lain over the core's c_off
  pin, and the array's own vss points sat on core metal2; vdd runs along the bottom and the left
  edge, and vss reaches the shield at the blocks' own pins.

### Crossed corners

Each block's shortest bench ran once at the crossings of the supply and temperature ranges
(`make crossed`, runs/crossed.txt, on the extracted pixel), each with the bias set and Vs of its
own process corner. Two crossings fail. At ss, 1.08 V and 70 C the ss corner's Vs (0.51 V) leaves
the preamplifier 20 pA, its gain 0.44, and a -6 % step fires nothing: the Vs that keeps row 5's
100 mV of drain-source voltage at 0 C starves the stage at 70 C, so Vs must follow temperature, as
the planned controller will make it do. At ff, 1.32 V and 0 C the ff corner's Vs (0.26 V) gives
the preamplifier 290 nA and a gain of 1.73, under 1.8; the pixel still fires. At ss with best-case
passives the function bench stops on the solver, as the r3 trials do. Everything else met its rows
at every crossing, but reset_settle, which misses everywhere on the drawn pixel. The same runs on
the schematic gave the same two failures.

## Fourth step: the model

The model (model/pixel_model.sv) takes its figures from three block runs at each corner
(model/blocks/): the front end's gain and band to vsf by .ac, the differencing amplifier's reset
level, leak and gain with the comparators as its load, and the comparators' trip levels by .dc.
model/bench.tcl runs them, writes the parameter file, runs the model's threshold search in Icarus
and Verilator and the pixel's own search on the same corner, and prints the difference (row 7).
The figures below come from `signoff sim signoff/pixel.toml model --corner C --samples 0` runs of
2026-12-20 on the extracted pixel, and the vsf table from decks run by hand at tt in such a run's
folder; none of them is the sign-off's own run.

### Simulators

Icarus 13 has no string getc, no string case items and no string arrays as task arguments, and
takes "\r" as a plain r, so the parameter reader splits lines by byte codes into three strings. The
first testbench moved the acknowledge and the light on the model's 1 us grid, and Icarus and
Verilator ordered those events differently (a refractory gap of 64 us in one, 63 us in the other).
The testbench now puts its edges halfway through the transistor benches' own ramps (5 ns after the
grid, and the light 5 us into its 10 us ramp), and both give the same figures to the last digit.

### Block runs against the drawn pixel

- Plain leaf schematics (first attempt): OFF within 0.11 % of the pixel at tt, but 1.49 % apart at
  ff_hot. The drawn pixel's reset level at ff_hot sits 23 mV under the schematic's; with the
  extracted wiring capacitance on the blocks' nets (read from the extracted netlist, model/bench.tcl)
  the block run gives the drawn level within 0.2 mV.
- The first wiring file left nets that a block run lacks (pd and vpr in the differencing run)
  floating on capacitors alone, and the operating point put the twin's output at 1.5 V. Such nets
  now go to ground.
- With wiring and an ideal source on vpre (second attempt) the errors were 0.75, 0.57 and 0.36 %
  (tt, ss_cold, ff_hot). The differencing run is now fed by the front end itself (third attempt),
  because the reset's kick on vsf returns through the photoreceptor's loop: 0.68, 0.64 and 0.28 %.
- The differencing gain read from a 0.5 % light step toward OFF was noisy at low light (vsf moves
  0.1 to 0.3 mV). A 3 % step toward ON gives the ON side's gain cleanly, and a 0.6 % step toward
  OFF the OFF side's, which is 1 to 4 % lower at ff_hot; the model now takes a gain for each side
  (fifth attempt): 0.71, 0.64 and 0.32 %.

### The operating point of vsf

What is left at tt and ss_cold is the pixel's, not the model's. In the drawn pixel vsf (a 15 pA
follower, about 2.6 GOhm) carries the 20 C1 units, each with the kit's 55 mOhm series resistor,
and ngspice's sparse solver with its default pivoting (pivrel 1e-3) puts vsf's operating point
0.3 mV off the DC solution, then moves it 0.59 mV during the first 3 ms of every run. Every
threshold trial starts from that point, so vdiff creeps 6 mV toward ON after the release and the
OFF threshold reads high. Evidence, each at tt on the extracted pixel, held in reset:

| run | vsf at 0 | vsf at 10 ms |
|---|---|---|
| the kit's cap_cmim, pivrel 1e-3 (the benches' setting) | 1.01690 V | 1.01631 V |
| cap_cmim without its series resistor | 1.01661 V | 1.01661 V |
| the kit's cap_cmim, pivrel 1 | 1.01666 V | 1.01665 V |
| the kit's cap_cmim, KLU | 1.01638 V | 1.01639 V |
| C1's 20 units merged into one instance | 1.01679 V | 1.01658 V |

Tolerance (reltol 1e-3 to 1e-5), abstol, chgtol and gmin leave the drift as it is. With pivrel 1
(fourth attempt, with I_off raised to 2.14 and 2.26 times I_diff at tt and ff_hot to keep OFF in
row 1's window) the pixel's OFF at tt fell from 1.93 to 1.50 % at the signed-off biases, and the
model agreed within 0.28, 0.39 and 0.18 %. But with pivrel 1 (and 0.9) the threshold bench stops
on "timestep too small" at tt and ss_cold during a handshake, so the benches keep the default
pivoting and the biases as signed off. Row 7 stays open at tt and ss_cold (signoff/pending), and
the OFF threshold of the drawn pixel at tt carries this uncertainty of about 0.4 % (1.50 to 1.93 %).

## Fifth step: figures the solver cannot move

### The follower's node in ngspice

The landed pixel's OFF threshold at tt read 1.93 % with ngspice's default pivoting and 1.50 %
with pivrel = 1 at the same biases, and KLU stopped on "timestep too small". The cause is the
follower's output vsf: a 15 pA node of about 0.4 nS that carries the 20 C1 units, each with the
kit's 55 mOhm in series with its top plate. ngspice solves absolute node voltages, so vsf's row of
the matrix holds 20 conductances of 18 S beside its own 0.4 nS, and the rounding of those 18 S
terms leaves an error of about 1e-13 S in what remains. At vsf's 1 V above ground that is about
0.1 pA, as large as the follower's own imbalance while it charges C1 after a light step, and it
changes whenever the time step changes. The settings below were tried on the extracted pixel or on
a small copy of the node (a 15 pA pFET follower into 20 cap_cmim units whose other plates are held
by a source), with decks run by hand in scratch folders outside the repository.

| setting | small copy: vsf's move in the 2 ms after the operating point | threshold at tt, OFF and ON |
|---|---|---|
| default pivoting, reltol 1e-3 to 1e-6, vntol, chgtol, pivtol 1e-20, pivrel 0.01 and 0.1 | -102 uV | 1.93 and 4.92 % (landed) |
| pivrel = 1 | -100 uV | 1.50 and 5.24 % (landed); 1.65 and 5.20 % with the clean release |
| KLU | -125 uV | stopped at 3.42 ms (landed); 2.04 and 5.34 % with the clean release |
| KLU, reltol 3e-4 | | stopped at 4.81 ms with the clean release |
| abstol 1e-18 | -98 uV | |
| backward Euler (maxord = 1) | +12 uV | |
| each C1 unit as a plain capacitor of the same value, as a diagnostic only | 0 | 1.26 and 5.41 % (sparse), 1.22 and 5.45 % (KLU) |

A -1.2 % step at tt shows what the error does to the pixel. The plain capacitors, under four
settings alike, let vsf rise 772 to 777 uV in 10 ms and vdiff fall 14.8 mV. With the kit's
cap_cmim, vsf rose 152 uV (KLU), 489 uV (default pivoting), 382 uV (pivrel = 1), 497 uV (backward
Euler) and 53 uV (backward Euler with KLU). No tolerance, pivoting or matrix package gave the
circuit's answer, and the plain capacitor is not the kit's device, so it stands in for nothing.

The error scales with vsf's absolute voltage, which is the benches' choice rather than the
circuit's: in the small copy, the same drift fell from 102 uV to 14 uV with vsf 70 mV below
ground. A first version of the benches held the simulator's ground at vsf with an E-source (output
vss, input vsf against vss). With it the same -1.2 % step gave vsf a rise of 769 to 774 uV under
default pivoting, pivrel = 1, KLU and reltol 1e-4, and the threshold at tt (release stage
prototyped on the extracted netlist, step at 2 ms) read 1.2555 % OFF under sparse and KLU at
reltol 1e-3 and 1e-4 alike, as the plain-capacitor diagnostic did. The drift bench at ff_hot,
1.32 V read 11.87, 11.85 and 11.80 mV at reltol 5e-4, 1e-4 and 1e-5, each in 12 to 14 s, where it
had taken about 25 minutes at 1e-5 and read 3.8 to 6.6 mV with the tolerance. But the operating
point with vsf held failed for some mismatch samples.

Four ways of placing the ground were tried on the operating point of the 30 mismatch samples at
ss_cold (row 3's conditions), each an operating point alone:

| ground | operating points that failed |
|---|---|
| vss at 0 V | 0 of 30 |
| vss held below 0 V by the corner's nominal level of vsf | 1 of 30 |
| as above, then moved by vsf's level from that operating point, and solved again | 8 of 30 |
| vsf held at 0 V by the E-source | 2 of 30 |

Which samples fail depends on the shift in no orderly way (sample 16 reached its operating point
with vss at -0.953 V and -0.95 V, and not at -0.928 V or -0.9 V), and neither iteration limits,
gmin and source steps nor vntol changed that. Every transient bench therefore solves an operating
point with vss at 0 V, reads vsf's level there (benches/ground.spice), and the fixture's vground
moves vss down by that level over the first 10 us of the transient, whose own operating point is
again solved with vss at 0 V. That operating point carries ngspice's error on vsf, up to about
0.3 mV, which relaxes through the follower with a time constant near 1.2 ms once the ground has
moved. With the reset released at 1 ms, the rest of it moved vdiff after the release and OFF at tt
by four search steps (2.29 against 2.14 %), so the bench now holds the reset for 4 ms (t_hold) and
steps the light 7 ms after the release (t_step, 11 ms).

A ground that followed vsf during the transient (a B-source holding vsf at 0 V, moved in over the
first 10 us) made vss an unknown that only vsf's 0.4 nS fixed. Trials then stopped on "timestep
too small" at the comparators' crossings and the acknowledge's edges (trouble with node vdd):
sample 11 at ss_cold stopped with it and ran through with vss at 0 V. A constant shift has no such
unknown. The acknowledge's bridges must see and drive the lines against vss: with B-source copies
of the lines a trial at tt stopped as the OFF request was released, and with XSPICE's differential
ports 3 of the 30 samples at ss_cold and 5 of the 30 at ff_hot stopped at the acknowledge's edge;
the bridges now work through linear E-source copies. With the constant shift, samples 7 at
ss_cold and 10 and 14 at ff_hot still stopped at an edge of the acknowledge with 10 ns edges, and
ran through with 100 ns edges, which gave the same thresholds; the fixture's acknowledge has
100 ns edges.

With that fixture, 3 of row 3's 60 runs still stopped on "timestep too small", all at ss_cold:
sample 21 at the refractory snap 29 us after the reset's release (trouble with node vb_pr), and
samples 11 and 19 in a handshake, 2 and 43 us after the request. Run alone from a fresh start,
the same trial at the same light ran through in samples 11 and 19, so the stop depends on the
step sequence that the search's earlier trials leave; sample 21 stopped alone too, in 6 s, which
made it the case the settings below were tried on, each then on whole searches (scratch decks in
build/try, run by hand):

| change | sample 21 alone | whole searches |
|---|---|---|
| chgtol 1e-16 | ran through | samples 11, 19 and 21 ran; tt stopped in a handshake |
| chgtol 1e-17 | ran through | tt, samples 11 and 21 stopped in a handshake |
| abstol 1e-14, 1e-15 | ran through (2.5 times slower at 1e-15) | not run |
| maxord 1, reltol 1e-3, trap, a 1 us step limit | ran through | not run |
| pivrel 0.1 and 1 | ran through | not run |
| the snap's current held to about 9 i_refr (xsnapen's gate on vb_refr in the extracted netlist, a diagnostic, not a design) | ran through | 3 of 8 stopped, at the request's edge |
| pivtol 1e-16 and 1e-18 | ran through | at 1e-18, 24 of the 61 searches of the threshold rows (tt and the first ss_cold samples) before the run was stopped: samples 11, 19 and 21 ran through, samples 16 and 20 stopped in a handshake |
| vntol 1e-6 | stopped | not run |
| an acknowledge of smooth sources in place of XSPICE's (tanh of each line, an RC delay of 2 us, 250 ns edges) | ran through | the function bench at tt stopped at the acknowledge's rising edge |

Each change moved the stops to other runs rather than removing them: about one search in twenty
stops, each time at an edge that the search meets many times. The last accepted points before a
stop (the function bench with the smooth acknowledge) show the step growing to about 0.6 us as the
edge begins, and from there no step, down to 1.25e-17 s, converged; the node ngspice names, vb_pr,
the bias line of the photoreceptor's loads held by the bench's 10 pF, is not one that the edge
drives. No change of the snap, of the acknowledge, of a tolerance or of the pivoting removed the
stops, and their cause inside ngspice was not found. The benches keep the setting in signoff/pixel.toml, the
searches that stop give no figure, and row 3 stays open with the count of those searches
(signoff/pending). Each threshold search now also prints an Error line when a trial or its
handshake ends before its window, so a stopped trial is never read as a trial without a trip.

KLU could not solve the operating point once vss was held by a source, at 0 V or below it (a
singular matrix at the internal gate node of the input pFET), pivrel = 1 and reltol 3e-5 stopped
the operating point in the shifted frame, and a truncation-error tolerance seven times tighter
changed no digit, because
ngspice already reduces trtol to 1 for the XSPICE bridges and the steps are held by the 10 us
limit. The second setting that confirms the threshold is therefore the trapezoidal rule in place of
Gear's. With it at reltol 5e-5 as well, the threshold at tt and ss_cold agreed within one search
step (OFF 2.109 and 2.038 % against 2.144 and 2.002 %, ON alike), but the operating point at
ff_hot stopped. The E-source runs above, with KLU at reltol 1e-5 as their second setting, gave the
same thresholds at tt and ss_cold to the last digit and within one search step at ff_hot.

What remained was the release at ff_hot, which the tolerance still moved (threshold bench at ff_hot
with the E-source ground, the ratios as placed below, reltol as given):

| setting | OFF | ON | reset margin |
|---|---|---|---|
| sparse, 1e-3 | 1.931 % | 5.805 % | 22.33 mV |
| sparse, 5e-4 | 1.966 % | 5.805 % | 22.87 mV |
| sparse, 1e-4 | 2.038 % | 5.734 % | 23.65 mV |
| sparse, 5e-5 | 2.038 % | 5.734 % | 23.65 mV |
| KLU, 1e-4 | 2.002 % | 5.734 % | 23.54 mV |
| KLU, 5e-5 | 2.002 % | 5.734 % | 23.60 mV |

The benches run at reltol 1e-4 with the sparse package (signoff/pixel.toml). A maximum step of
20 us in place of 10 us saved a quarter of the threshold bench's time but moved OFF and ON at tt
by one search step each, so the step stays at 10 us. `make solver` runs the threshold bench at tt,
ss_cold and ff_hot again with the trapezoidal rule and writes the comparison to runs/solver.txt. In
the comparison made after the final sign-off run (2026-12-21, started 01:13) OFF agrees at all
three corners (2.180, 2.002 and 2.073 % under Gear's rule, 0, 0 and 0.036 % apart) and ON at tt
and ss_cold (4.384 and 4.632 %, no difference); ON at ff_hot reads 5.699 and 5.628 %, 0.071 %
apart, more than one search step, with the release's settled level 0.34 mV apart. That stays open
(signoff/pending).

### Stillness before the step

With the ground at vsf, the release of the reset switches still kicks vsf, by about 0.3 mV at
ff_hot, and the 15 pA follower brings it back with a time constant near 1.5 ms, so vdiff climbs
several mV after the release. vsf moved 10 uV in the millisecond before a step 6 ms after the
release at ff_hot, and 6 uV in the millisecond before a step 7 ms after it. The stimulus therefore
comes 7 ms after the release in every bench (t_step in the fixture). The threshold
search prints vsf's and vdiff's largest move over the last millisecond before the step of any
trial and fails the run above 10 uV or a tenth of the OFF distance; the other step benches print
the same move and fail above 10 uV at vsf (benches/still.spice).

### Release from a clean edge

The refractory node refr used to fall at i_refr through the threshold of xi5n, a minimum nFET that
holds rst_b low. The release of the reset switches had no defined start, and a minimum gate sat
in a slow crossing, where ngspice stopped with "timestep too small". Beside it, xi6p and xi6n made
rst from rst_b for a port that reached no device. In cmp_aer now:

- xrelp and xreln (0.15/0.5 um, long like xi1p and xi1n) turn refr into rel, and xsnap in series
  with xsnapen (0.15/0.13 um each) pulls refr to vss once rel rises. xsnapen's gate is ack_b, so
  the feedback is off while xpu charges refr. refr falls from the inverter's trip to vss in under
  a nanosecond, and xi5n turns off at that instant.
- xi6p, xi6n and the rst port are gone from cmp_aer and diffamp; the differencing block run of the
  model takes the release from rst_b rising through half the supply, and reset_settle reads the
  held level 1 us before rel rises.
- The logic block gains two rows (the inverter, and the series pair side by side with fbm on
  metal1 below them) and loses the xi6 row; it spans y 2.0 to 32.5 um (30.7 um before).

Without the inverter's gates and 3 fF of wiring, rst_b rose through the switches' turn-off faster
(0.19 V/us at ff_hot against 0.13 V/us), and the switches left more charge on the floating
nodes. xpslow is now twice xslow's width, so rst_b ramps at i_refr/2 (0.10 V/us at ff_hot). A 4 fF
nFET gate on rst_b slowed the ramp as much but left more of the charge, because its capacitance
sets in only above its threshold. These comparisons were made with the benches' ground still at
vss, on the extracted netlist edited by hand, so they rank the choices but give no figure; the
release's settled shift on the present benches is in doc/leakage.md ("Release of the switches").

The refr edge couples into rst_b (it dips to -8 mV) and through the closed switches into vdiff,
which moves about 1 mV for under a microsecond just before the release. reset_settle first counted
that dip as the end of its settling; it now reads the held level 1 us before rel rises.

`signoff run signoff/pixel_drawn.toml` passes with the new logic: DRC, LVS, the function bench on
Magic's netlist and the c1_unit_open fault.

### Starting from the reset state

The reset_from_request fault (the acknowledge inverter fed by the OFF request line) went
uncaught because ngspice found no operating point for its extracted pixel: every node ended as
NaN after gmin stepping, source stepping and the transient operating point had failed, at gmin
1e-15 and 1e-12. Holding the OFF request line's node at the supply by a nodeset was not enough, nor were
nodesets on the logic's nodes, the differencing amplifier's or the front end's alone; with a
nodeset on every node of the pixel but the MIM units' internal ones, taken from the good pixel's
operating point, it converged. A nodeset names the extracted netlist's nodes, which the
schematic netlist names otherwise, so the fixture does it on the request lines instead. Two pFETs
(1/0.13 um) that precharged the lines to vreq while the reset was held let the faulted pixel's
operating point converge in 2 s, but with them 5 of the first 23 threshold searches of a sign-off
run stopped in a handshake, tt among them (3 of 61 without them), so they went again. The
fixture now pulls each line to vreq through 100 Ohm, as a B-source whose conductance scales with
the hold's voltage: 10 kOhm was not enough, 1 kOhm and 100 Ohm were. A good pixel is unchanged by
it, since its requests are off in reset; the faulted pixel's acknowledge inverter then sees a
high line and holds the reset as the good pixel's does. After t_hold the sources carry nothing.
The faulted pixel's function bench at tt then ran through and counted 0 handshakes (scratch deck
of the sign-off's faulted folder, by hand).

### The other benches under the second setting

The threshold bench is the one that `make solver` compares. The other transient benches of the
final clean-clone run (2026-12-21, started 02:46: diffamp, drift, function, leak, overshoot, ramp,
reset_settle, startup and steps at every corner and condition of their rows, 31 runs) were run
again by hand in a scratch folder with the trapezoidal rule after the sign-off's options. None
stopped. Every event count agreed (steps, ramp, function, leak with its control, startup), and so
did drift (within 0.12 mV; 11.44 and 11.43 mV at ff_hot), the net current into vfl (within
0.05 fA), the twin's margin and both loops' overshoot (all under 0.07 %). reset_settle did not:
7.75 and 7.85 us at tt, 7.06 and 5.96 us at ss_cold, 4.64 and 4.86 us at ff_hot, so its figure is
not confirmed (it misses 5 us under both rules at tt and ss_cold, and meets it under both at
ff_hot). The .op, .ac and .noise benches
(bandwidth, headroom, noise, power, preamp), drift_mismatch and the model's block runs were not
run under a second setting.

### A positive control for the start-up row

startup_idle (no request in the 10 ms after the power-on reset) was read without a run that
shows the same pixel firing at the same conditions. The start-up bench now steps the light by
-6 % at the end of its count window and counts the OFF events of the next 20 ms
(startup_control, at least 1): 2 at tt, ss_cold and ff_hot (`signoff sim signoff/pixel.toml
startup`, one corner a run, by hand).


## Vs at the crossings of supply and temperature

The sign-off runs row 2 at tt, ss_cold and ff_hot alone, and the crossed runs had given every
crossing its process corner's Vs without running the ramp, 200 pA or the +10 % step there.
`make crossings` now runs rows 2, 4 and 5 at all twelve crossings of 1.08 and 1.32 V with 0 and
70 C at tt, ss and ff (runs/crossings.txt). With each process corner's fixed Vs (its first run,
2026-12-21, 15 min at -j 6) four crossings missed. At tt, 70 C the preamplifier carried 0.69 nA
at 20 pA (Vs 0.34 V), its gain was 0.95 at 1.08 V and 1.11 at 1.32 V, the stepped OFF threshold
5.17 and 4.74 %, and the -3 % ramp fired nothing. At ss, 70 C (Vs 0.51 V) the gain was 0.44 and
0.55 and no 20 pA step fired, nor the ramp, nor row 4's control. At ff, 0 C, 1.32 V (Vs 0.26 V)
the gain was 1.73 and the ON threshold 6.73 % at 20 pA, but our +10 % step at 200 pA still gave
one ON event.

The cause is that Vs is fixed while vpr falls about 2.3 mV per kelvin at 20 pA (637.9 mV at tt,
25 C against 536.4 mV at tt, 70 C, headroom bench). A sweep of Vs from 0.18 to 0.56 V in 20 mV
steps with the preamplifier bench at every crossing, at 20 and 200 pA (a scratch copy of the
bench that took Vs as a parameter), gave the range of Vs with a gain of at least 1.8 at both
currents: 0.31 to 0.44 V at tt, 0 C, 0.22 to 0.28 V at tt, 70 C, 0.44 to 0.56 V at ss, 0 C,
0.28 to 0.42 V at ss, 70 C, 0.33 to 0.42 V at ff, 0 C and 0.24 to 0.26 V at ff, 70 C (1.08 V;
1.32 V within 10 mV of these). The centres fall by 1.7 to 2.1 mV/K, and a slope of -1.8 mV/K
through each corner's own Vs lands inside every range. The bias generator now sets Vs that way
(benches/operating_point.spice), and the second `make crossings` run (ending 07:38, 20 min at
-j 8) meets rows 2, 4 with its control, and 5 at every crossing, with gains of 1.83 to 2.10.

The rule's form in the bench mattered to ngspice, though not to the circuit. Three forms were run:

| form of the Vs source | what stopped or moved |
|---|---|
| B-source of temper in series with Vs | 4 of the 36 step and ramp runs of `make crossings` at ss stopped on "timestep too small", one at ss, 0 C, 1.08 V, where Vs has its old value; that deck ran through with a plain source of the same value, and all four with the next form |
| B-source turning temper into a voltage on a node of its own, an E-source scaling it onto Vs (kept) | `make crossings`: no step, ramp or leak run stopped, 2 of 24 threshold searches did. Sign-off in `.ci/run` (started 08:03): row 3's searches at ss_cold stop in samples 3, 13, 14, 26 and 30 (7 and 13 with the fixed source). `make solver`: the second setting stopped in a handshake at tt and ss_cold, and at ff_hot moved OFF by 0.071 % (0.036 % with the fixed source) and ON by 0.071 % as before |
| a reference current into a resistor with tc1 (linear elements only) | the threshold decks of `make solver` agreed within one step at all three corners with no stop, and row 3's ss_cold samples stopped in 1, 21 and 24 (scratch decks of the sign-off run's), but `make crossings` stopped both 20 pA step runs at ss, 0 C, the sign-off's ss_cold among them |

The stopped runs move with the bias network's form as they moved with every change of tolerance,
pivoting and fixture before (the follower's node in ngspice, above): sample 7, which stopped with
the fixed source, runs through in the kept form, and samples 3, 14, 26 and 30, which stop in it,
ran through with the fixed source (scratch decks). The kept form is the one that stops
no step, ramp or leak run at any crossing, which the sign-off's rows need. The figures at the
sign-off corners moved with the form alone by ngspice's spread at these nodes: the preamplifier
bench's kappa match at ss_cold from 0.16 to 1.39 % (its gain stayed at 2.0805, the figure is a
difference of pA-level currents), the model's trip distance at ff_hot from 20.29 to 21.87 mV (row 7
there from 0.28 to 0.14 %) and reset settling at ss_cold from 7.06 to 6.56 us.

Under the trapezoidal rule every row's verdict at every crossing is the same, but three of the
39 step, ramp and leak runs counted one event more: at tt, 0 C, 1.32 V and 20 pA 3 OFF events
of the -6 % step against 2 and 2 ON events of the +10 % step against 1, and one OFF event more
of the -6 % step at ss, 0 C, 1.32 V, 200 pA and at ff, 70 C, 1.32 V, 20 pA. A -6 % step covers
about three OFF thresholds, so its last event turns on a fraction of a percent. Two of the 24 threshold
searches, at tt, 0 C, 1.08 V and ss, 70 C, 1.32 V at 20 pA, stopped on "timestep too small" in a
handshake, as row 3's trials do (the follower's node in ngspice, above).
