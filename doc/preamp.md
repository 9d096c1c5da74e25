# Preamplifier gain from the slope factors

The preamplifier is an nFET common-source stage (gate vpr, source on the pin vs) loaded by two
diode-connected pFETs in series, each in a well tied to its own source. All three run in weak
inversion, where a device's current is

    I = I0 exp(kappa Vgs / UT)        (source and well at the same potential)

so a change of gate voltage moves ln I by kappa dVg / UT.

With vs held by the bench, the nFET's current follows vpr:

    d ln I = kn d vpr / UT

The same current flows through each diode pFET. A diode-connected pFET whose well sits at its
source drops Vsg = (UT / kp) ln(I / I0), so the stack drops twice that and

    d vpre = -2 (UT / kp) d ln I = -(2 kn / kp) d vpr

The gain is A = 2 kn / kp, set by the two devices' slope factors and not by any output
resistance. With kn and kp both near 0.8 it is close to 2. Were the two pFETs in one common
n-well at vdd, the upper one's back-gate effect would give A = kn (1 + kp) / kp^2 instead, about
2.3 at kappa = 0.73, at the cost of 0.1 to 0.15 V more headroom at the slow, cold corner.

The preamp bench measures both sides. gain_kappa takes kn from a gate sweep of a copy of the
preamplifier cell held at the pixel's levels, and the stack's 1/kp1 + 1/kp2 from a sweep of vpre
on a second copy, so the sizes come from the cell itself. gain_sim is -d vpre / d vpr of the
pixel. The figures below are from the schematic, `signoff sim signoff/pixel.toml preamp --corner
C`, and the own rows hold gain_sim between 1.8 and 2.4 and within 10 % of gain_kappa.

| corner | kn | 1/kp1 + 1/kp2 | gain_kappa | gain_sim |
|---|---|---|---|---|
| tt | 0.719 | 2.75 | 1.98 | 1.99 |
| ss_cold | 0.788 | 2.64 | 2.08 | 2.08 |
| ff_hot | 0.705 | 2.69 | 1.90 | 1.89 |

The devices are short on purpose. The nFET is eight 2.4/0.13 segments in series and each diode is
8/0.13 in two fingers: minimum-length devices have the lowest kappa of the kit's lv devices,
which lifts 2 kn/kp to about 2, while long 2/0.5 diodes gave only 1.47 at ff_hot. The wide
segments give flicker noise some gate area, and the Vs of each corner sets the current (about
2.4 nA at tt, 70 pA at ss_cold and 34 nA at ff_hot at 20 pA) so that the diodes stay saturated
at ff_hot and the nFET keeps its Vds at ss_cold.
