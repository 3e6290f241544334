DCO phase noise estimate
========================

The loop model takes the ring DCO's own phase noise at the codes of 5 GHz. ngspice has no periodic
noise analysis and its devices are silent in a transient, so the phase noise is estimated from the
ring's impulse sensitivity function (ISF), measured with small charge kicks, and from each
device's noise current into the ring nodes, read by .noise at bias points taken from the running
cycle. The two combine by the ISF formulas of Hajimiri and Lee ("A General Theory of Phase Noise
in Electrical Oscillators", IEEE Journal of Solid-State Circuits, 1998, sections III and IV).
``ostrel/dco_noise.py`` makes the estimate at one corner and one set of logic codes. Every figure
below is a schematic estimate with the estimated wire loads.

Method
------

Every transient uses the dco bench's fixture: the DCO with every bank unit, the clock buffer, the
TDC line, the counter and the retimer as its loads, started from a captured running state. Since
ngspice cannot reach a subcircuit's inner node from the top level, the runs instantiate
``dco_probe``, a copy of the ``dco`` subcircuit with its ring nodes brought out as ports, which is
made at run time from the netlist in use.

A first run of 5 cycles at the codes gives the period, the state to start from and the node
capacitances at four bias points. The kick run then takes one transient with trap at 200 steps a
cycle: 4 lead cycles, 8 kicks into each ring node at instants stepping by an eighth of the
cycle, and 4 kicks of twice the charge at other instants for the linearity check, which the
model bench leaves out. Kicks are 2.5
cycles apart. Each is a triangular current pulse with a 2 ps base and a charge of 0.3 % of the
smallest node's charge swing (0.6 % for the second size). All six edge trains (each node, rising
and falling, at vdd/2) are fitted at once as an offset, a period and the delay added by each kick,
leaving out edges from a quarter cycle before a kick to one cycle after it and the first 1.5
cycles after the restart. The ISF of the kicked node at the kick's phase is

    Gamma(x) = 2 pi (delta_t / T) q_max / delta_q

with delta_t the advance of the edges, T the period and q_max = C_node Vdd. C_node is the node's
capacitance from an ac run at 1 GHz, averaged over the bias points, with every other held node at
ac ground. The phase x is measured from the rising edge of node a.

For the device noise, 24 bias points are taken evenly over the last cycle before the first kick.
The .noise deck (without KLU, which breaks .noise) holds the ring nodes, the buffer, split and dummy
outputs and ckv_a, ckv_b and ckv_c at their voltages in that cycle, and reads each ring node's
holding current through a CCVS. ngspice's per-generator output (``onoise_<device>`` with its
``_1overf`` part) gives every device's share. The white density is the total less the flicker
part at the carrier, and the flicker coefficient K is the flicker density times frequency at
1 MHz. Each source's coefficients are then

    thermal = sum over nodes of mean_x(Gamma(x)^2 S_white(x)) / (8 pi^2 q_max^2)

    flicker = sum over nodes of mean_x(Gamma(x) sqrt(K(x)))^2 / (8 pi^2 q_max^2)

so that L(f) = thermal / f^2 + flicker / f^3. The bias-dependent density enters as the
effective ISF (the ISF times the noise modulation), and the flicker term takes the effective
ISF's mean (c0 / 2). Devices are independent, and a device's noise into different nodes is taken
as uncorrelated.

========  ==========================================================
Source    Devices
========  ==========================================================
ring_a    Npa, Nna (stage a)
ring_b    Npb, Nnb
ring_c    Npc, Nnc
stop      Nne (in series with Nna), Npe
banks     the switch of every coarse, medium and fine unit
buffers   the node buffers Nbp*, Nbn*
split     the split Nsp*, Nsn* and the dummies Ndp*, Ndn*
========  ==========================================================

The buffer, split and dummy outputs are held because, held only at the ring's voltages, they
settle at their own switching points, where .noise finds gains that the running ring never has
(a dummy's noise came out 1e7 times a ring device's). Held at their transient voltages, their
drain noise lands on their own outputs and reaches the ring only through gate capacitance. It
adds edge jitter to ckv_a, ckv_b and ckv_c that does not accumulate, which the estimate leaves out.
A bank switch reaches its node through its unit capacitor, so its share is read at the carrier
and has almost no flicker part.

API
---

``dco_noise(corner, folder, codes, log=print)`` takes a corner from ``ostrel.spice``, a run
folder and logic codes (coarse, medium, fine) as ``Model.nearest_codes`` returns them. It runs
six ngspice decks one after another and returns a ``DcoNoiseEstimate``.

=============================  ===============================================================
Field or method                Meaning
=============================  ===============================================================
carrier_hz                     frequency of the kick run, Hz
power_w                        mean power of the dco supply (ring, banks, buffers, split), W
isf[node]                      ``NodeIsf``: phases (cycles), values, q_max (C), kick charge
                               (C), and the second size's phases, values and the first size's
                               ISF at those phases
linearity                      largest difference of the second size's ISF from the first's,
                               over the largest ISF
residual_s                     RMS residual of the edge fit, s
thermal[source]                L(f) f^2 in the 1/f^2 region, linear, Hz^2 per Hz
flicker[source]                L(f) f^3, linear, Hz^3 per Hz
estimated_l(f)                 L(f), linear, per Hz
estimated_l_dbc(f=1 MHz)       L(f) in dBc/Hz
estimated_corner_hz()          offset where the 1/f^3 and 1/f^2 parts are equal, Hz
estimated_fom_db(f=1 MHz)      -L(f) + 20 log10(f0 / f) - 10 log10(P / 1 mW), dB
source_dbc(f=1 MHz)            each source's thermal and flicker parts in dBc/Hz
=============================  ===============================================================

Results
-------

The table comes from ``.venv/bin/python scripts/dco_noise_corners.py`` on commit 09ce07d, one
corner after another on one core. The codes are the committed start codes around 5 GHz
(``ostrel/start_codes.json``) in logic codes, with fine at mid-scale as ``Model.nearest_codes``
returns them. Power is the dco supply's, at those codes.

=======  ============  =======  ========  ==============  ============  ======  ======
Corner   Codes         f0, GHz  Power,    L(1 MHz),       1/f^3         FoM,    Wall
                                uW        dBc/Hz          corner, MHz   dB      time, s
=======  ============  =======  ========  ==============  ============  ======  ======
typical  28, 30, 16    5.010    598.9     -87.9           0.60          164.1   307
slow     31, 57, 16    4.964    365.2     -85.9           0.40          164.2   302
fast     9, 31, 16     5.000    945.6     -89.9           0.69          164.1   305
=======  ============  =======  ========  ==============  ============  ======  ======

The ring's own stages set the phase noise at every corner. At typical the sources read, at 1 MHz:

=======  ======================  ======================
Source   1/f^2 part, dBc/Hz      1/f^3 part, dBc/Hz
=======  ======================  ======================
ring_a   -96.0                   -98.4
ring_b   -94.6                   -96.2
ring_c   -94.8                   -96.6
stop     -102.0                  -110.7
banks    -105.7                  below -300
buffers  -170.2                  below -300
split    none                    none
=======  ======================  ======================

Stage a reads lower than b and c because its pull-down is the stacked pair, whose lower device
(the stop device) is listed apart. The ISF has an RMS of 1.01 to 1.11 on every node at every
corner and a mean of 0.00 to 0.13, the mean setting the flicker part. The node capacitances are
79, 77 and 79 fF at typical, 52, 51 and 52 fF at slow and 116, 113 and 114 fF at fast (the coarse
band differs). The second kick size gives the ISF of the first within 1.2 % of the largest ISF
at typical, 0.2 % at slow and 0.3 % at fast, and the edge fit leaves a residual of 0.21 to
0.27 fs RMS against kick delays of up to about 300 fs.

The FoM of about 164 dB lies near the limit usually quoted for ring oscillators with long-channel
thermal noise. The cross-check below tests the ISF arithmetic, not the kit's noise model, which
sets the device densities.

Cross-check
-----------

``scripts/ring_noise_check.py`` runs the ring on its own (the dco subcircuit at the typical codes,
its outputs loaded by the wire load only) from the settled state of an estimate at typical, with
each ring device's thermal noise as a seeded white current into its node. Each source's density is
the device's white density into that node averaged over the 24 bias points, and is drawn as a PWL
with a sample every 4 time steps. Three seeds run 210 cycles each with trap at 200 steps a cycle.
The variance of the time over k periods of node a's rising edges, less k mean periods, grows
linearly with the delay kT, and its slope c gives L(f) f^2 = f0^2 c. The ISF estimate for the same
stationary sources is mean(Gamma^2) S / (8 pi^2 q_max^2) summed over them.

``scripts/ring_noise_bias.py`` applies the same estimator to a synthetic random walk of three runs
of 206 edges. Because each run's mean period is taken from its own edges and the variance from
overlapping windows, the estimate comes out at 0.758 of the true growth on average, with a
standard deviation of 0.295 over 300 trials.

The figures below come from ``.venv/bin/python scripts/ring_noise_check.py`` and
``.venv/bin/python scripts/ring_noise_bias.py`` on commit c73ea22, at typical. They are schematic
estimates.

=================================================  ==============  ================
Quantity                                           L f^2, Hz^2     L(1 MHz), dBc/Hz
=================================================  ==============  ================
Transient, 3 seeds x 210 cycles, lags 4 to 40      493.5           -93.1
Transient, over the estimator's mean bias 0.758    651             -91.9
ISF estimate, the same stationary sources          1164            -89.3
ISF estimate, ring devices with their modulation   987             -90.1
=================================================  ==============  ================

The transient reads 0.42 of the ISF estimate, a factor of 2.4. The estimator's bias accounts for
a factor of 1.3, which leaves 0.56. That lies 1.1 standard deviations of the estimator's scatter
(0.39 of the value) below agreement, so three runs of 210 cycles cannot tell the rest from
chance. The injected densities were 4.7 to 7.0 pA/sqrt(Hz) for the ring devices and 0.009
pA/sqrt(Hz) for Npe. The linear fit of the variance also leaves an intercept of 221 fs RMS. On a
pure random walk of the same growth the estimator leaves about 80 fs (standard deviation about
50 fs), so the transient holds some jitter that does not accumulate, or grows faster at short
lags, which is not explained. Longer or more runs
would narrow the comparison, at about 2 minutes for each seed of 210 cycles.

Limitations
-----------

The estimate is linear time-varying. It leaves out the non-accumulating jitter that the buffers
and the split add at their outputs, correlation between a device's noise into two nodes, and the
noise of the supply. The ring's devices follow BSIM-CMG's default flicker parameters, since the
kit's model cards leave their noise section empty, so the 1/f^3 corner is only as good as those
defaults.

TDC noise
---------

The loop model takes the TDC's random noise as one rms time referred to the TDC input, the time
of the ckv_b edge against the reference edge. It has three parts: the jitter that the delay line
adds to the edge on its way to the sampled taps, the input-referred noise of the SAFF that
decides, and the jitter of the SAFF clock edge behind the reference path. ngspice's devices are
silent in a transient, so ``ostrel/tdc_noise.py`` joins one noiseless transient with .noise of
the devices at bias points taken from it. The figures are estimates from the schematic with the
corner's estimated wire loads. ``tdc_noise(corner, folder)`` makes them at one corner in under a
minute.

Transient
~~~~~~~~~

One deck holds the tdc, the refbuf and the SAFF clock dither at level 0, as the tdc bench places
them, with ckv_b from the stand-in node buffer and the reference source (20 ps edges behind
300 ohm) enabled. A rising ckv_b edge and, 600 ps later, a falling one run down the line, and a
reference edge follows once the line has settled. The transient uses trap with a 0.5 ps maximum
step and KLU. Its tap times also give the mean TDC step through the model's own TDC fit, and the
model bench fits the line at the corner's temperature from them in place of a line deck.

Switching nodes
~~~~~~~~~~~~~~~

Each switching node of the line (the input inverter's node and taps 0 to 32) and of the reference
path (frefn, frefi, the two nodes of each dither stage, ob, fref_dly, gaten and fref_tdc) is
treated alone. The devices whose drain or source lies on the node are taken from the netlist, and
every one of their terminals is held by a voltage source at its transient value. At 12 bias
points, from as long before the node leaves its rail as the node then takes to reach half the
supply, up to that crossing, an operating point gives the drive current I into the node, a
second one 5 mV higher gives the node's conductance g, and .noise at 1 GHz gives the noise
current density S into the node. The current is read through a current-controlled voltage
source, which adds no noise. KLU is left out of these decks because it breaks .noise.

The noise charge on the node has a variance V that grows as S/2 and is drained by the node's own
conductance:

.. math::

   \frac{dV}{dt} = \frac{S}{2} - \frac{2g}{C}\,V, \qquad
   V(t_0) = \frac{S\,C}{4g}, \qquad C = \frac{I(t_c)}{\dot v(t_c)}

It starts at its steady state at the first point, and C is the node's effective capacitance, the
drive over the slew at the crossing t_c. The crossing moves by the charge over the drive, so a
node adds an rms jitter of the square root of V(t_c) over I(t_c). The nodes add independent
jitter, so the variances add along the line from ckv_b to each tap and along the reference path
to fref_tdc.

SAFF
~~~~

The SAFF that decides is one whose two taps cross during the evaluation. A rising edge crosses
low (a falling tap k meets the rising tap k+1 near 0.13 V, SAFF 3 at the setpoint) and high on
the next SAFF (SAFF 4), and both levels and the differential slope of the two taps there are
taken from the transient. One SAFF is then simulated with both inputs held at the crossing
level, its clock driven with the measured fref_tdc edge and its output latch holding a decision.
Its input pair integrates from the clock's rise through a tenth of the supply until the mean of
sb and rb has fallen by 0.3 of the supply, where the latch's pmos take over. At 16 bias points
of that window the devices on xp and xn are held as above. .noise gives the density S of the
differential noise current into xp and xn, and a 2 mV differential step of the inputs gives the
differential transconductance gm. The input-referred rms voltage is the noise charge over the
signal charge of one volt,

.. math::

   v_n = \frac{\sqrt{\int S/2 \, dt}}{\left|\int g_m \, dt\right|}

and the rms time is v_n over the differential slope of the taps at their crossing. The latch's
own devices on sb and rb are not counted, and the window's end is a judgement. Weighting
charge kicks on xp against an input step gave 6.5 to 16 mV at typical instead, depending on the
kick size and on the input at which the SAFF's own offset of a few mV was balanced, so that
method was not kept. The SAFF figures should be taken to within a factor of 2.

Input-referred figure
~~~~~~~~~~~~~~~~~~~~~

In lock the loop holds the rising ckv_b edge four taps before the reference edge, in bin 4. The
input-referred figure is the root sum of the jitter at tap 4 of a rising edge, the larger SAFF
time of SAFF 3 and SAFF 4, and the reference path. Flicker noise, with its corner near 2.5 MHz
in this kit, is left out, and so is the reference source's own noise, which the model takes
separately. At typical, 24 bias points a node in place of 12 move the figures by under 0.5 %,
and densities read at 100 MHz in place of 1 GHz raise them by 2 to 3 %.

Results
~~~~~~~

Each corner was run on one core with one ngspice thread, one run at a time:

::

   .venv/bin/python scripts/tdc_noise.py --corner typical --folder build/tdc_noise/typical

and likewise with ``--corner slow`` and ``--corner fast``. All times are rms.

======= ========= ===== ====== ====== ========= ========= ========= ===== ======= ========
Corner  Mean step Stage Tap 4, Tap 32 SAFF low  SAFF high Reference Input Input   Wall (s)
        (ps)      (fs)  rising (fs)   (mV, fs)  (mV, fs)  (fs)      (fs)  (steps)
                        (fs)
======= ========= ===== ====== ====== ========= ========= ========= ===== ======= ========
typical 7.650     64.0  146    369    18.2, 210 22.8, 238 198       342   0.045   49
slow    9.992     100   229    579    23.3, 368 24.2, 370 316       538   0.054   53
fast    6.291     46.5  106    268    16.2, 145 22.2, 178 140       250   0.040   52
======= ========= ===== ====== ====== ========= ========= ========= ===== ======= ========

Stage is the mean jitter that one line stage adds, and tap 32 the whole line. A falling edge
reads within 2 % of a rising one at tap 4 and at tap 32. The mean step is that of the noise transient,
within 0.01 ps of the tdc line deck's 7.658, 9.997 and 6.299 ps. The SAFF crossings lie at
0.132 and 0.533 V at typical, 0.126 and 0.503 V at slow and 0.145 and 0.558 V at fast, where
the taps' differential slope is 63 to 125 mV/ps. The reference path is not negligible: it adds
somewhat more than the line up to tap 4, and the seven nodes of the SAFF clock dither carry about
four fifths of its variance at typical. At every corner the TDC's own noise is under 0.06 of a
step, far below the quantisation noise of a step over the square root of 12 (2.2 ps at
typical).
