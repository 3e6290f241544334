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
step and KLU. Its tap times also give the mean TDC step through the model's own TDC fit.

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
