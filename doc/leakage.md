# Leakage on the floating nodes

The differencing amplifier stores the reset level as charge on its floating node vfl, so every
femtoampere that reaches vfl moves vdiff by I t / C2. The thin-oxide devices of sg13_lv put
hundreds of femtoamperes there, far more than the 100 ms hold of row 4 allows (about 3 fA for
8 mV on one 5 um x 5 um unit). We therefore carry a leakage twin: a signal-free copy of the
amplifier whose floating node vflt carries the same devices at the same voltages, and whose
output vtw returns the leaked charge to vfl through Cx = C2t. What is left on vdiff is the
difference between the two nodes' currents, and the twin's output must stay in its range while
it integrates its own leak.

All figures below are from the schematic, each from the `signoff sim` command named with it.

## Devices on each node

Each floating node carries two devices.

| device | on vfl | on vflt | terminals at the reset level |
|---|---|---|---|
| input pFET, 0.15 x 4 um | xin | xint | gate on the node, drain held about 3.5 UT below vdd by the cascode |
| reset switch, 0.15 x 4 um | xsw (to vdiff) | xswt (to vtw) | gate at vdd, well at vdd |

The first twin also had a dummy switch on each node (vfl to vtw, vflt to vdiff), so that both
nodes saw the moving vtw through one off channel. We dropped them. The dummy's own leak on the
node is as large as the switch's (about 115 fA at ff and 70 C), while the channel current it
was there to match saturates once vtw is 3 UT away from the node: a probe of a lone off switch at
ff, 70 C and 1.08 V gave 2.3 fA for L = 2 um, 1.1 fA for 4 um and 0.45 fA for 10 um. With 4 um
switches the leakage bench shows the twin's switch passing 0.3 to 1 fA less once vtw is 0.3 V
down (column "switch, vtw low"), which is what is left uncancelled.

The gate current of the input follows the inversion charge under its gate, so it grows with L at
a fixed current. A probe of a lone 0.15 um wide pFET at ff, 70 C, 1.08 V, drain 157 mV below its
source, gave these gate currents (fA) and Vsg (mV):

| L | 2 nA | 4 nA | 6 nA |
|---|---|---|---|
| 1 um | 44 (159) | 59 (187) | 70 (203) |
| 2 um | 59 (181) | 80 (209) | 95 (226) |
| 4 um | 90 (205) | 128 (235) | 160 (254) |
| 6 um | 127 (221) | 193 (253) | 251 (274) |
| 10 um | 230 (243) | 380 (279) | 519 (303) |

We use 4 um at 8 nA at ff_hot. It reaches the Vsg that the switch and the cascode need (see
below) with less than half the gate current of the 10 um device at the same Vsg. Its drain
dependence is not negligible (231 fA at a drain 113 mV below vdd against 205 fA at 171 mV), which
is why both inputs stay cascoded.

## Currents at the reset level

The leakage bench solves the pixel in reset, then biases copies of the devices at the node
voltages it found, with the switches' gates at vdd, and prints each device's current into its
node. Currents are in fA, positive into the node (vdiff falls, toward OFF). The commands are
`signoff sim signoff/pixel.toml leakage --corner C` and, for the row 4 conditions,
`signoff sim signoff/pixel.toml leakage --corner C --at temp=70 --at vdd=1.08`.

| condition | Vsg of input | Vds of input | input | switch | switch, vtw low | total on vfl |
|---|---|---|---|---|---|---|
| tt, 25 C, 1.2 V | 351 mV | 100 mV | 70 | 14.4 | 14.1 | 85 |
| ss_cold, 0 C, 1.08 V | 432 mV | 107 mV | 38 | 3.7 | 3.4 | 42 |
| ff_hot, 70 C, 1.32 V | 279 mV | 101 mV | 233 | 119 | 118 | 352 |
| tt, 70 C, 1.08 V | 324 mV | 114 mV | 81 | 80 | 80 | 161 |
| ss, 70 C, 1.08 V | 389 mV | 131 mV | 39 | 74 | 74 | 113 |
| ff, 70 C, 1.08 V | 279 mV | 102 mV | 231 | 119 | 118 | 350 |

The switch current is the gate-edge tunnelling and p+ junction current of its node-side
diffusion. Both scale with the width along the gate edge, so neither the length nor the
diffusion area changes it (a probe with as = 0 gave the same 115 fA).

## Hold time and range of the twin

vtw falls by I t / C2t. Its range reaches from 4 UT below the cascode's source (the top, where
the reset level also sits) down to 4 UT above the self-cascode's middle node. The top sets the
input's Vsg at ff_hot: Vsg must exceed the input's Vds, plus 4 UT, plus the 50 mV that vdiff
rises to trip ON. With i_casp at 0.8 i_diff the input's Vds is about 100 mV at ff_hot, so 8 nA
(Vsg 279 mV) leaves about 50 mV. The earlier i_casp of 2.4 i_diff put Vds at 171 mV, and the
top edge then lay above the reset level.

C2t = Cx is three units. With 350 fA at ff and 70 C, vtw falls 0.35 V in 100 ms into three units
at bcs (103 fF) and 0.5 V into two. The drift bench with two units gave 8.1 mV at ff, 70 C,
1.08 V, just over the 8 mV limit, because the twin's current, and with it the gate current of
its input, falls as vtw moves. Three units halve that. The capacitor array then holds 27 units,
two more than a 5 x 5 core.

## Release of the switches

Each reset switch holds about 6 fC of channel charge while it conducts. The twin's switch was
meant to cancel the signal's, but the two floating nodes carry very different capacitance (vfl
has C1 and Cx on it, vflt little more than its input's gate), so each switch's charge splits
differently between its two sides when it opens fast. The switches therefore open slowly, so that
each amplifier is still in its reset loop and takes most of the channel charge back.

rst_b has no pull-up gate of its own. When ack falls, the refractory node refr ramps down at
i_refr until it crosses the inverter xrelp/xreln, whose output pulls refr to vss through
xsnap at once; xi5n then lets go of rst_b at that instant, and a pFET current source (xslow,
mirrored from a copy of the refractory source at half its current) charges the switches' gates,
so they open over tens of us. The pull-down is a minimum nFET, so the switches close at once and
the reset settles as fast as before.

What the release still leaves reaches vsf as well as vdiff: the charge lifts vfl for a few us,
vsf follows it through C1, and the 15 pA follower brings vsf back over several ms, which carries
vdiff back toward ON. The table gives the settled level at the step, 7 ms after the release,
minus the level that the closed switch held, on the extracted pixel with nominal devices at
20 pA, from `make solver` (runs/solver.txt, 2026-12-21, after the sign-off run of 08:03): the threshold bench under the benches'
setting (Gear's rule) and under the trapezoidal rule. The trapezoidal runs at tt and ss_cold
stopped on "timestep too small" in a handshake after this level was read (at 13.99 and 11.92 ms),
so their column there is what they printed before the stop, not a confirmed figure.

| corner | benches' setting (mV) | trapezoidal rule (mV) |
|---|---|---|
| tt, 25 C, 1.2 V | -3.54 | -3.53 |
| ss_cold, 0 C, 1.08 V | -3.81 | -3.78 |
| ff_hot, 70 C, 1.32 V | -11.48 | -12.30 |

The level is lower than the held one, toward OFF, and most at ff_hot, where the switches'
channel charge is largest against the amplifiers' current. At ff_hot the two rules differ by
0.83 mV, the largest difference of the comparison, and the OFF and ON thresholds there by 0.07 %,
two search steps (signoff/pending, solver_second). The OFF and ON ratios are placed per
corner on the settled level (benches/operating_point.spice). The schematic figures that stood
here before, within 1.5 mV of the held level, came from decks whose ground was at vss, where
ngspice's rounding on vsf moved the level by as much (the design notes, "Fifth step: figures the
solver cannot move").

## Mismatch

The twin cancels the leak of a nominal pixel. With mismatch, what is left is the difference
between the two nodes' currents. The gate current of an input follows its Vsg, about 1.2 % per
mV at ff and 70 C (the Vsg columns above), so the threshold mismatch of each input (2.8 mV at
0.6 um2) and the mismatch of its current source both reach the leak.

Probes of the pixel with mismatch on one group of devices at a time (10 samples each, ff_hot at
1.08 V, the first cut's 8 um2 sources) gave these spreads (standard deviation) of the move of
vdiff over the 20 ms of a threshold trial, and of the OFF distance from the settled reset level.

| devices with mismatch | 20 ms move (mV) | OFF distance (mV) |
|---|---|---|
| signal input xin | 2.5 | 2.9 |
| twin input xint | 2.8 | 0.3 |
| current sources | 3.5 | 1.5 |
| reset switches | 2.0 | 1.1 |
| input cascodes | 0.9 | 0.4 |
| comparator inputs | 0.1 | 0.9 |
| all devices | 6.2 | 5.0 |

The residual cannot be sized away. A longer input has less threshold mismatch but passes more
gate current, and a shorter one the other way round. At 4 nA the product of the two is 320 to 360
fA mV from 1 to 4 um (80 fA x 4.0 mV at 2 um, 128 fA x 2.8 mV at 4 um) and 680 fA mV at 10 um,
while the offset grows as the input gets shorter.
The sources are now two 2 x 8 um segments (32 um2), which halved their share of the OFF
distance. With every device varied, 20 samples of the present cell gave 3.2 mV of spread in the
OFF distance and 7.8 mV in the 20 ms move at ff_hot and 1.08 V, the largest move 15.7 mV
toward ON and 15.1 mV toward OFF. That move sets the OFF spread of row 3 at ff_hot, and it is
why OFF sits further from reset there (benches/operating_point.spice). At ss_cold the move is
2.4 mV.

## Drift

The drift bench runs 100 ms of constant 20 pA from a released reset. The figures below are from
the full run `signoff run signoff/pixel.toml` of 2026-12-19 (started 23:23), at reltol = 1e-5,
on the schematic.

| condition | drift_mv | twin_margin_mv | vfl_fa |
|---|---|---|---|
| tt, 70 C, 1.08 V | 8.89 | 92.9 | +3.41 |
| ss, 70 C, 1.08 V | 1.05 | 141.5 | -0.09 |
| ff, 70 C, 1.08 V | 6.16 | 60.6 | -2.13 |
| ff_hot, 70 C, 1.32 V | 9.37 | 61.5 | +3.25 |

The cell before its sources grew to 32 um2 and its switch release was slowed gave 3.1, 1.2, 2.3
and 3.8 mV in the same rows (the last from a copy of the deck run by hand); doc/design-notes.md
keeps the three passes. The tolerance matters: at ff_hot, drift_mv read 5.0, 6.0, 6.6 and 3.8 mV
and vfl_fa +1.3, +2.1, +2.3 and +0.6 fA at reltol 1e-3, 3e-4, 1e-4 and 1e-5 (the second cell).
The integration error on a node that carries a few hundred fA is as large as the residual, so the
deck sets 1e-5, and the mismatch deck, whose samples spread by more, keeps 1e-3.

Two things remain in the residual. The twin's current source has a finite output resistance, so
its current drops as vtw falls and its input passes less gate current than the signal's. The
self-cascode's upper device is therefore 8 x 4 um, which cuts the output conductance from about
10 %/V (2 x 1 um) to 3 %/V. Mismatch adds to it, as described above.
