# Leakage on the floating nodes

The differencing amplifier stores the reset level as charge on its floating node vfl, so every
femtoampere that reaches vfl moves vdiff by I t / C2. The thin-oxide devices of sg13_lv put
hundreds of femtoamperes there, far more than the 100 ms hold of row 4 allows (about 3 fA for
8 mV on one 5 um x 5 um unit). We therefore carry a leakage twin: a signal-free copy of the
amplifier whose floating node vflt carries the same devices at the same voltages, and whose
output vtw returns the leaked charge to vfl through Cx = C2t. What is left on vdiff is the
difference between the two nodes' currents, and the twin's output must stay in its range while
it integrates its own leak.

## Devices on each node

Each floating node carries three devices.

| device | on vfl | on vflt | terminals at the reset level |
|---|---|---|---|
| input pFET, 0.15 x 10 um | xin | xint | gate on the node, drain held 3 to 5 UT below vdd by the cascode |
| reset switch, 0.15 x 2 um | xsw (to vdiff) | xswt (to vtw) | gate at vdd, well at vdd |
| dummy switch, 0.15 x 2 um | xdm (to vtw) | xdmt (to vdiff) | gate at vdd, well at vdd |

The switch and its dummy share one p+ diffusion on the node. In these models that saves almost
nothing (0.03 fA), because the junction current of a small diffusion comes from its gate edge,
which scales with the width and is not shared.

## Currents at the reset level

The leakage bench solves the pixel in reset, then biases copies of the six devices at the node
voltages it found, with the switches' gates at vdd, and prints each device's current into its
node. Currents are in fA, positive into the node (vdiff falls, toward OFF). The command is
`signoff sim signoff/pixel.toml leakage --corner C` for the nominal corners and
`signoff sim signoff/pixel.toml leakage --corner C --at temp=70 --at vdd=1.08` for the row 4
conditions, on the schematic.

| condition | Vsg of input | input | switch | dummy | total on vfl | total on vflt |
|---|---|---|---|---|---|---|
| tt, 25 C, 1.2 V | 361 mV | 161 | 14.9 | 14.9 | 191 | 191 |
| ss_cold, 0 C, 1.08 V | 442 mV | 110 | 3.8 | 3.8 | 118 | 118 |
| ff_hot, 70 C, 1.32 V | 307 mV | 552 | 130 | 130 | 812 | 812 |
| tt, 70 C, 1.08 V | 338 mV | 188 | 83 | 83 | 354 | 354 |
| ss, 70 C, 1.08 V | 403 mV | 106 | 77 | 77 | 259 | 259 |
| ff, 70 C, 1.08 V | 306 mV | 545 | 129 | 129 | 803 | 803 |

The input's gate current dominates. It is gate-to-channel tunnelling, so it follows the
inversion charge under the gate, which for a fixed current grows with L squared: the 10 um
input passes about 100 fA per nA of I_diff at 70 C. It is nearly independent of temperature,
which is why even tt at 25 C puts 190 fA on each node. The switch current is mostly the p+
junction and gate-edge current of the diffusion on the node, and grows with temperature.

## What follows for drift and hold time

Without the twin, vdiff would move by I t / C2. With OFF about 23 mV away, the single-ended
node trips OFF after t = 23 mV x C2 / I. The twin's output moves by I t / C2t in the same time,
downward, and its range reaches from the reset level to the knee of its self-cascoded current
source, about 0.2 V. C2 is 38.3 fF typical, 34.5 fF at bcs and 42.1 fF at wcs, and C2t is four
units.

| condition | single-ended trip time | vtw after 100 ms | twin hold to 0.2 V |
|---|---|---|---|
| tt, 25 C, 1.2 V | 4.6 ms | -125 mV | 510 ms |
| ss_cold, 0 C, 1.08 V | 8.2 ms | -70 mV | 630 ms |
| ff_hot, 70 C, 1.32 V | 1.0 ms | -590 mV | 140 ms |
| tt, 70 C, 1.08 V | 2.5 ms | -230 mV | 235 ms |
| ss, 70 C, 1.08 V | 3.7 ms | -155 mV | 310 ms |
| ff, 70 C, 1.08 V | 1.0 ms | -580 mV | 100 ms |

Note that even at tt a single-ended node would trip within a threshold trial, so every row
rests on the twin. The fast corner at 70 C and 1.08 V is the tightest: the twin just holds for
the 100 ms of row 4. The drift bench measures what the twin leaves on vdiff
(`signoff sim signoff/pixel.toml drift --corner C`, with the same `--at` for row 4), and its
twin_margin_mv is the measured form of the last column.

## Residual

The two nodes see the same currents only while their devices sit at the same voltages. As vtw
falls, the twin's current source and cascode lose a little output resistance, the twin's input
current drops by a fraction of a percent, and its gate current, which follows the inversion
charge, drops by a few percent. At ff and 70 C that leaves about 20 fA uncancelled. Mismatch
adds to it: the input's gate current follows its current, so the current sources' mismatch
(about 3.5 % sigma for 1 x 8 um) reaches the leak almost one for one.
