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

The preamp bench measures both sides. gain_kappa takes kn and kp as d ln I / dVg x UT of copies
of the preamplifier's own devices at its operating point, and gain_sim is -d vpre / d vpr of the
pixel itself. At tt (schematic, `signoff sim signoff/pixel.toml preamp --corner tt`) kn = 0.821
and kp = 0.80, gain_kappa = 2.05 and gain_sim = 1.97: the Early effect of the nFET costs the 4 %
between them.
