# brume-pixel

brume-pixel is the temporal-contrast (DVS) pixel of an event-based calcium-imaging sensor on
IHP SG13G2. It fires OFF events at about 2 % log-intensity contrast from one 1.2 V supply
(1.08 to 1.32 V, 0 to 70 C). An in-pixel subthreshold preamplifier, an nFET common-source stage
loaded by two diode-connected pFETs, each in a well at its own source, gives a gain of about
2 = 2 kn/kp ahead of the differencing amplifier. Every offset after it (comparators, reset switch)
is divided by that gain when referred to contrast. Every block is sg13_lv MOS and cap_cmim; the
request, acknowledge and reset gates are transistors too.

```
 bench                   pixel (cells/pixel.spice above the xschem leaves in cells/)
 Iph+Idark, 100 fF
  |  vb_pr vcas           vs               vb_sf        vb_diff vcasp              vb_on vb_off vb_refr
  |    |    |             |                  |             |     |                   |     |     |
  +-pd-[photoreceptor]-vpr-[preamp]--vpre--[sf]--vsf--[diffamp C1=20u C2=1u, twin]--vdiff--[cmp_aer]--> nreq_on
                                                              ^ rst_b                       |  ^      --> nreq_off
                                                              +-----------------------------+  ack <-- bench, 2 us
```

Brighter light raises vpr, lowers vpre and vsf, and raises vdiff, so an ON event is vdiff rising
above its reset level.

The differencing amplifier's floating node is where this kit bites. Its thin-oxide devices put a
few hundred fA on the node at 70 C (gate tunnelling of the input, edge and junction current of
the reset switch), far more than a 100 ms hold allows. So the amplifier carries a leakage twin: a
signal-free copy whose floating node sees the same devices at the same voltages, and whose output
returns the charge it collects to the signal's node through Cx = C2t. doc/leakage.md gives each
device's current and what the twin leaves.

The pixel is drawn in one Magic script, layout/pixel.tcl, with the kit's device generators: a
cell of 1983 um2 on a 44.74 x 45 um pitch, with the front end, the matched core (differencing amplifier,
twin and comparator inputs) and the handshake logic side by side under the capacitor array. The
array holds C1 (20 units), C2, the twin's C2t and Cx (3 units each) and a ring of dummies, with C2
in the centre and C2t and Cx mirror images about it, over a metal4 shield on vss. The floating
nodes sit on bottom plates only. make layout-png (layout/plot.py) draws doc/pixel_layout.png.

![layout](doc/pixel_layout.png)

| pin | direction | what it is |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| pd | inout | photodiode (cathode side), 100 fF |
| vb_pr, vcas | bias | photoreceptor load (pFET gate) and cascode gate |
| vs | bias | preamplifier source, which sets its current |
| vb_sf, vb_diff | bias | follower and differencing-amplifier currents |
| vcasp | bias | gate of the differencing amplifier's input cascodes, a few UT below the inputs' source |
| vb_on, vb_off | bias | comparator currents: I_on < I_diff < I_off |
| vb_refr | bias | refractory current |
| ack | in | acknowledge, active high; the pixel is held in reset while it is high |
| nreq_on, nreq_off | out | open-drain requests, active low |

## Results

The table below is spec/table.md of the run `signoff run signoff/pixel.toml` of 2026-12-19
(started 23:23, 30 min 44 s on 8 cores), copied here unchanged. Every figure comes from the
schematic (xschem netlists with estimated wire loads, no layout yet), at the worst of the three
corners (tt; ss_cold: ss, 1.08 V, 0 C; ff_hot: ff, 1.32 V, 70 C) unless the row names fewer.
That run ended SIGNOFF FAIL, because signoff/pending did not yet name its new misses. With the
list brought up to date, `.ci/run` on a clean clone (33 min 15 s, of which the sign-off about
32 min) ended SIGNOFF OPEN with the same table; signoff/pending gives each open row with its
figure and reason.

The pixel meets rows 1, 2, 4, 5 and 6 at every corner they name, and row 3 at ss_cold (OFF sigma
0.33 % over 30 samples, reset level at least 12.7 mV inside both trips). At ff_hot row 3 has no
figure: 29 samples give an OFF sigma of 0.52 %, and sample 8 stops on a simulator time step.
Open beyond that are the project's own budgets for the drift of the floating node (8.9 mV at tt,
70 C, 1.08 V and 9.4 mV at ff_hot against 8 mV), its net current at ff_hot (+3.2 fA against
+0.9 fA), its drift under mismatch, and the full-band noise (0.47 % against 0.32 %). Row 7, the
model and the layout are later steps.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| OFF threshold, stepped decrement at 20 pA | at least 1.5, at most 3 | 1.8953 | % | tt iph=2e-11 | 1.8953 | 1.8953 | met on the schematic |
| ON threshold, stepped increment at 20 pA | at least 3, at most 6 | 4.4902 | % | tt iph=2e-11 | 4.4902 | 4.4902 | met on the schematic |
| -6% step: OFF events in 20 ms | at least 1 | 2 | events | ff_hot iph=2e-11 | 2 | 3 | met on the schematic |
| -6% step: ON events in 20 ms | at most 0 | 0 | events | tt iph=2e-11 | 0 | 0 | met on the schematic |
| +10% step: ON events in 20 ms | at least 1 | 1 | events | tt iph=2e-11 | 1 | 1 | met on the schematic |
| +10% step: OFF events in 20 ms | at most 0 | 0 | events | tt iph=2e-11 | 0 | 0 | met on the schematic |
| +1% step: events of either sign in 20 ms | at most 0 | 0 | events | tt iph=2e-11 | 0 | 0 | met on the schematic |
| -1% step: events of either sign in 20 ms | at most 0 | 0 | events | tt iph=2e-11 | 0 | 0 | met on the schematic |
| -3% ramp over 100 ms at 20 pA: OFF events | at least 1 | 1 | events | tt iph=2e-11 | 1 | 2 | met on the schematic |
| OFF threshold sigma over mismatch samples | at most 0.5 |  | % |  |  |  | not measured |
| settled reset level inside both comparator thresholds, least margin of every sample | at least 0 |  | mV |  |  |  | not measured |
| events in the 100 ms after reset under constant 20 pA, 70 C, 1.08 V | at most 0 | 0 | events | tt iph=2e-11 temp=70 vdd=1.08 | 0 | 0 | met on the schematic |
| photocurrent to differencing-amplifier input, -3 dB, .ac at 20 pA | at least 30 | 88.02 | Hz | ff_hot iph=2e-11 | 88.02 | 97.92 | met on the schematic |
| photoreceptor step at 200 pA: overshoot (stability of the photoreceptor loop) | at most 10 | 2.6502 | % | ss_cold iph=2e-10 | 2.9051e-05 | 2.6502 | met on the schematic |
| preamplifier nFET drain-source voltage, least of 20 pA and 200 pA | at least 100 | 153.88 | mV | ss_cold iph=2e-10 | 153.88 | 290.09 | met on the schematic |
| static supply power at 20 pA | at most 170 | 110.58 | nW | tt iph=2e-11 | 110.58 | 110.58 | met on the schematic |
| model OFF threshold minus transistor OFF threshold, magnitude, at 20 pA | at most 0.3 |  | % |  |  |  | not measured |
| -6% step at 20 pA: complete four-phase handshakes | at least 1 | 3 | events | tt iph=2e-11 | 3 | 3 | met on the schematic |
| differencing amplifier, closed-loop step: overshoot | at most 10 | 0.0038412 | % | ff_hot | 0.0011141 | 0.0038412 | met on the schematic |
| requests in the 10 ms after the power-on reset, at 20 pA | at most 0 | 0 | events | tt iph=2e-11 | 0 | 0 | met on the schematic |
| OFF threshold sigma over mismatch samples (stretch) | at most 0.35 |  | % |  |  |  | not measured (stretch) |
| front-end noise at 20 pA from .noise, 1 to 100 Hz, in contrast rms (stretch) | at most 0.3 | 0.29504 | % | ff_hot iph=2e-11 | 0.26276 | 0.29504 | met on the schematic (stretch) |
| vdiff within 1 mV of its reset level after an OFF event's reset closes the switch | at most 5 | 2.4087 | us | tt iph=2e-11 | 1.2311 | 2.4087 | met on the schematic |
| net current into the floating node over 100 ms from reset, + toward ON | at least -2.8, at most 0.9 | 3.2494 | fA | ff_hot iph=2e-11 vdd=1.32 | -2.1328 | 3.2494 | missed on the schematic |
| largest move of vdiff in the 100 ms after reset, constant 20 pA, 70 C, 1.08 V | at most 8 | 8.8925 | mV | tt iph=2e-11 temp=70 vdd=1.08 | 1.0515 | 8.8925 | missed on the schematic |
| largest move of vdiff in the 100 ms after reset, constant 20 pA | at most 8 | 9.3741 | mV | ff_hot iph=2e-11 | 9.3741 | 9.3741 | missed on the schematic |
| least distance of the twin's output to the edge of its range over the 100 ms | at least 50 | 60.609 | mV | ff_hot iph=2e-11 temp=70 vdd=1.08 | 60.609 | 141.49 | met on the schematic |
| least distance of the twin's output to the edge of its range over the 100 ms | at least 50 | 61.456 | mV | ff_hot iph=2e-11 | 61.456 | 61.456 | met on the schematic |
| largest move of vdiff in the 100 ms after reset, every mismatch sample | at most 8 |  | mV |  |  |  | not measured |
| leakage twin, closed-loop step of charge into its floating node: overshoot | at most 10 | 2.7456 | % | ff_hot | 0.006249 | 2.7456 | met on the schematic |
| photocurrent to differencing-amplifier input, -3 dB, .ac at 20 pA: one dominant pole from the follower | at most 150 | 97.92 | Hz | ss_cold iph=2e-11 | 88.02 | 97.92 | met on the schematic |
| front-end noise at 20 pA from .noise, 1 Hz to 100 kHz, in contrast rms: at most 1/6 of the OFF distance | at most 0.32 | 0.46924 | % | ss_cold iph=2e-11 | 0.42903 | 0.46924 | missed on the schematic |
| preamplifier small-signal gain vpre/vpr at 20 pA | at least 1.8, at most 2.4 | 1.8892 |  | ff_hot | 1.8892 | 2.0801 | met on the schematic |
| simulated preamplifier gain against kn (1/kp1 + 1/kp2) from the same devices | at most 10 | 0.50248 | % | tt | 0.1691 | 0.50248 | met on the schematic |
| vpr above the 8 UT that the photoreceptor's amplifier and cascode need, at 20 and 200 pA | at least 8 | 10.261 | UT | ff_hot iph=2e-11 vdd=1.08 | 10.261 | 13.646 | met on the schematic |

## Tools

The project needs `signoff`, the sign-off command installed on this machine; it judges every
row of the specification, and the project writes none of its checks. Its last line is the
verdict, and only SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed
is on the list of open items, signoff/pending, which CI prints. The other tools are xschem
(netlists from the schematics), Magic (the layout), ngspice 45 with the kit's models, tclsh and GNU
make; the sign-off runs KLayout's DRC deck, Magic's extraction and netgen itself.

## Use

Set-up and the main job, the pixel answering a -6 % step at tt with its event trace:

    make demo

The tests (netlists, structure, and the project's own measurement code: the event counter and the
threshold search, each on synthetic inputs with known answers):

    make test

Other targets: `make netlists`, `make layout` (build/layout/pixel.gds), `make extracted` (the
extracted pixel that the benches simulate), `make sim BENCH=threshold CORNER=ss_cold` (one bench at
one corner), `make crossed` (each block's shortest bench at the crossed corners, outside CI, into
runs/crossed.txt), `make layout-png` and `make signoff` (the whole sign-off of the pixel). CI runs
`.ci/run`.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | the five leaves (xschem schematics and symbols) and pixel.spice above them |
| layout/ | the Magic script of the drawn pixel, the netlist filter for the benches and the picture script |
| benches/ | one ngspice deck per bench, the shared fixture and the operating point of each corner |
| signoff/ | the configurations (the pixel's rows, and the drawn pixel alone), the locked limits and the list of open items |
| runs/ | recorded runs outside CI: the crossed corners |
| tests/ | the test runner, its cases and the planted faults |
| doc/ | design review, design notes, the review table and the preamplifier derivation |
