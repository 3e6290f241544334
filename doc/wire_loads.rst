Doubled wire loads
==================

No analog block of Ostrel is drawn on ASAP7, so every schematic carries an estimated wire load,
a capacitor of cwire = 0.15 fF from each local net to ground. The cost of layout is judged by
running the same benches with cwire = 0.3 fF. The DCO is the block that moves most, because
every bank unit's middle net floats while the unit is off and holds only cwire and its switch.
Doubling cwire adds about 4.2 fF to each ring node with every unit off and almost nothing with
every unit on, and it cuts the capacitance that a fine unit switches by a quarter. The TDC line
slows by 12 to 16 %. The loop itself hardly moves, because the logic measures the period in
TDC steps and the fine gain while locked.

Every figure below is a schematic figure (transistors), and the loop figures come from the loop
model fitted at the same wire load. At doubled load every row of the locked limits that was run
is met. The DCO's high end at slow and 100 C keeps 34 MHz, and the sizing change below would
restore the estimated load's margin.

Runs
----

====== ========================================================================= ====================
Run    Command                                                                   Commit
====== ========================================================================= ====================
S      the whole sign-off, ``signoff run -j 8 signoff/ostrel.toml`` in .ci/run    6b564ed
D      ``signoff sim -j 1 signoff/ostrel.toml dco --corner CORNER                 8f9dce0 (typical,
       --at cwire=3e-16 --out ...``, one corner after another                     slow), eb83ff9 (fast)
====== ========================================================================= ====================

Run S gives the dco figures at the estimated load, and the tdc and model figures at both loads
(its rows ``tdc_step_2x_wire``, ``tdc_range_2x_wire``, ``bandwidth_2x_wire``, ``peaking_2x_wire``
and ``phase_margin_2x_wire``). Run D gives the dco figures at doubled load, which no row asks
for. The DCO's circuits, the dco bench and the helpers that it uses are the same in all three
commits. Run D took 473 s at typical, 550 s at slow and 428 s at fast on one core, two
temperatures each (206 to 286 s a temperature).

DCO
---

Band ends and the least overlap of adjacent coarse bands, from run S at 0.15 fF and run D at
0.3 fF. The rows are ``dco_low_end`` (at most 3.9 GHz), ``dco_high_end`` (at least 5.1 GHz)
and ``dco_band_overlap`` (at least 0 MHz), each at 0 and 100 C.

======= ===== =============== =============== ================ ================ ================ ================
Corner  Temp  Lowest, 0.15    Lowest, 0.3     Highest, 0.15    Highest, 0.3     Overlap, 0.15    Overlap, 0.3
======= ===== =============== =============== ================ ================ ================ ================
typical 0 C   2.4107 GHz      2.4071 GHz      8.7796 GHz       8.1035 GHz       1050.5 MHz       958.1 MHz
typical 100 C 2.1774 GHz      2.1750 GHz      7.8804 GHz       7.2764 GHz       947.9 MHz        865.5 MHz
slow    0 C   1.5818 GHz      1.5805 GHz      6.1564 GHz       5.6695 GHz       714.6 MHz        656.3 MHz
slow    100 C 1.4391 GHz      1.4379 GHz      5.5645 GHz       5.1340 GHz       648.9 MHz        596.7 MHz
fast    0 C   3.6615 GHz      3.6593 GHz      12.2318 GHz      11.3172 GHz      1517.0 MHz       1372.5 MHz
fast    100 C 3.2873 GHz      3.2853 GHz      10.9272 GHz      10.1146 GHz      1358.6 MHz       1231.0 MHz
======= ===== =============== =============== ================ ================ ================ ================

Every band top falls by 7.4 to 7.9 %, and the band bottoms move by under 0.2 %. Every row is met
at doubled load. The narrowest is ``dco_high_end`` at slow and 100 C, 5.134 GHz against 5.1 GHz.
There 5 GHz lies in band 0, the lowest band, about one medium code below its top, at the hottest
junction and the lowest supply. The band top falls by about 430 MHz for 0.15 fF more on every
net, so a drawn load of about 0.31 fF would fail the row. The bench's 5 GHz code there (medium
0, fine 20) ran at 5.0485 GHz, because near the band top a medium code is worth about 70 MHz
against the 61 MHz of its straight-line fit.

Medium and fine steps at the codes that the bench chooses for 5 GHz (``medium_step_mhz`` and
``fine_step_mhz``). No row bounds them. The architecture sized the fine step at 3.5 MHz in the
jitter budget and the medium unit at about 14 fine steps.

======= ===== ============= ============= =========== =========== ============= =============
Corner  Temp  Medium, 0.15  Medium, 0.3   Fine, 0.15  Fine, 0.3   Ratio, 0.15   Ratio, 0.3
======= ===== ============= ============= =========== =========== ============= =============
typical 0 C   48.79 MHz     46.10 MHz     3.388 MHz   2.522 MHz   14.4          18.3
typical 100 C 54.04 MHz     50.53 MHz     3.763 MHz   2.710 MHz   14.4          18.6
slow    0 C   73.20 MHz     68.64 MHz     5.199 MHz   3.860 MHz   14.1          17.8
slow    100 C 72.70 MHz     61.25 MHz     5.250 MHz   3.416 MHz   13.8          17.9
fast    0 C   31.25 MHz     29.54 MHz     2.058 MHz   1.487 MHz   15.2          19.9
fast    100 C 34.61 MHz     32.44 MHz     2.306 MHz   1.648 MHz   15.0          19.7
======= ===== ============= ============= =========== =========== ============= =============

The fine step falls by 26 to 29 %. A fine unit is a 0.267 fF capacitor in series with its middle
net, about 0.16 fF at the estimated load and 0.31 fF at doubled load, so it switches
0.267 - 0.267 x 0.16 / 0.427 = 0.167 fF against 0.267 - 0.267 x 0.31 / 0.577 = 0.124 fF, a ratio
of 0.74. A medium unit (2.62 fF) loses only 5 to 7 %. At slow and 100 C the 5 GHz sweep runs at
the same codes (band 0, medium 0 to 16) as at the estimated load, but 6 to 7 % slower, and a
step in hertz goes with the square of the frequency, so both steps fall further there (16 and
35 %). The medium-to-fine ratio rises from about 14 to 18 to 20. The spill threshold of the loop
filter is half the ratio plus two fine codes from mid-scale, which stays inside the fine bank up
to a ratio of 28. The bench's tracking headroom (``headroom_4g_mhz``, half the medium and fine
range less 1.25 times the drift and half a coarse step) falls from 128.5 to 85.5 MHz at fast and
100 C, its least value, and stays positive at every corner.

.. figure:: plots/dco_tuning_typical.png

   DCO tuning at typical, schematic figures. The upper row is at the estimated load (run S, the
   sign-off run on commit 6b564ed), the lower row at doubled load (run D, ``signoff sim`` on
   commit 8f9dce0). From the left: the band of each coarse code, the medium sweeps at fine 16,
   and the fine sweeps at one medium code as the change from fine 0. Made by
   ``scripts/plot_dco.py`` from the runs' ``dco_tuning.csv``.

Sizing for layout
~~~~~~~~~~~~~~~~~

The ring's period is linear in the capacitance of each node. The slope, read from coarse bit 4
(38.72 fF a node times cscale) at the band top, is 3.53 ps/fF at slow and 100 C, 2.27 ps/fF at
typical and 0 C and 1.60 ps/fF at fast and 0 C. Doubled wire load lengthens the band top's
period by 15.07 ps at slow and 100 C (179.71 to 194.78 ps), which is 15.07 / 3.53 = 4.3 fF a
node, and by 4.1 to 4.3 fF at every other corner and temperature. A node has 37 bank units (5
coarse, 21 medium and about 11 fine). An off coarse or medium unit passes 0.12 to 0.15 fF of its
middle net's extra 0.15 fF through its series capacitor, and a fine unit under 0.03 fF. With the
node's own wire that accounts for about 3.7 fF of the 4.2 fF, and the rest was not traced.

If the drawn wire load is near 0.3 fF, the fixed load (Cfa, Cfb and Cfc) should be cut from
27 fF to 23 fF, which takes out 4 fF x cscale a node. At slow and 100 C that shortens the band
top's period by 4.4 fF x 3.53 ps/fF = 15.5 ps, so band 0 tops out at 1 / 179.3 ps = 5.58 GHz
again with doubled load. The lowest band's bottom rises most at fast and 0 C, where the slope
with every unit on is 1.70 ps/fF. There 3.6 fF x 1.70 ps/fF = 6.1 ps off a 273.3 ps period gives
3.74 GHz, still under the 3.9 GHz of ``dco_low_end``. Widening the ring's stages instead would
need more than 8 % more drive, because the ring's own gate and drain capacitance grows with it,
and the ring's 0.37 to 0.40 mW at slow would grow by the same share.

The fixed load cannot restore the fine step, which is set by the fine unit against its middle
net. A unit switches cunit^2 / (cunit + middle net), so 0.167 fF with 0.31 fF on the middle net
would take a fine unit of about 0.33 fF. The smaller step lowers the fine quantisation and gain
dither jitter (below), so the fine unit needs no change.

TDC
---

Mean step and range of the delay line (rows ``tdc_step``, at most 15 ps, and ``tdc_range``, at
least 140 ps, at the estimated load, and ``tdc_step_2x_wire`` and ``tdc_range_2x_wire`` at
doubled load, all at every corner and at 0 and 100 C), from run S.

======= ===== ============ =========== ============= =============
Corner  Temp  Step, 0.15   Step, 0.3   Range, 0.15   Range, 0.3
======= ===== ============ =========== ============= =============
typical 0 C   7.457 ps     8.537 ps    238.54 ps     273.13 ps
typical 100 C 8.176 ps     9.335 ps    261.50 ps     298.63 ps
slow    0 C   9.130 ps     10.621 ps   292.08 ps     339.76 ps
slow    100 C 10.002 ps    11.594 ps   319.89 ps     370.86 ps
fast    0 C   6.301 ps     7.093 ps    201.62 ps     226.96 ps
fast    100 C 6.902 ps     7.755 ps    220.83 ps     248.12 ps
======= ===== ============ =========== ============= =============

The step grows by 12.4 % at fast to 16.3 % at slow, and the range grows with it. Both rows are
met with doubled load, the step by 3.4 ps at slow and 100 C and the range by 87 ps at fast and
0 C. A longer step raises the TDC quantisation term of the jitter by the same share.

Retimer margin
~~~~~~~~~~~~~~

The smaller of the late and early margins of the retimer's decision from the lock phase, with
every SAFF clock dither stage at level 0 and at level 7, from run S (``retimer_margin_*_level*``).
No row of the locked limits bounds it. Design review finding R6 asks for at least 40 ps.

======= ===== ========== ========== ========== ========== ========== ========== ========== ==========
Corner  Temp  16, L0     16, L0     16, L7     16, L7     20, L0     20, L0     20, L7     20, L7
              0.15       0.3        0.15       0.3        0.15       0.3        0.15       0.3
======= ===== ========== ========== ========== ========== ========== ========== ========== ==========
typical 0 C   97.25 ps   89.74 ps   97.33 ps   90.07 ps   72.23 ps   64.50 ps   72.28 ps   64.80 ps
typical 100 C 92.70 ps   85.28 ps   92.73 ps   85.54 ps   67.89 ps   60.14 ps   67.84 ps   60.29 ps
slow    0 C   93.12 ps   83.92 ps   93.26 ps   84.10 ps   68.05 ps   58.73 ps   68.14 ps   58.86 ps
slow    100 C 88.59 ps   79.54 ps   88.66 ps   79.67 ps   63.54 ps   54.44 ps   63.55 ps   54.53 ps
fast    0 C   98.54 ps   93.12 ps   98.55 ps   93.12 ps   73.55 ps   68.27 ps   73.57 ps   68.16 ps
fast    100 C 94.73 ps   88.36 ps   94.72 ps   88.27 ps   69.72 ps   63.31 ps   69.73 ps   63.26 ps
======= ===== ========== ========== ========== ========== ========== ========== ========== ==========

Doubled load takes 5.3 to 9.3 ps off every margin, most at slow, and the least margin is 54.44 ps
at FCW 20, level 0, slow and 100 C, 14.4 ps above the review's 40 ps. Levels 0 and 7 differ by
under 0.4 ps, because the retimer branch takes the reference ahead of the dither.

Loop
----

Bandwidth, peaking and phase margin of the normalised loop, measured in the model at FCW 16 and 20,
from run S. Each cell is the range over both control words at that temperature. The rows are
``bandwidth`` and ``bandwidth_2x_wire`` (4 to 6 MHz), ``peaking`` and ``peaking_2x_wire`` (at
most 1.5 dB) and ``phase_margin`` and ``phase_margin_2x_wire`` (reported, no limit).

======= ===== ================= ================= ================= =================
Corner  Temp  Bandwidth, 0.15   Bandwidth, 0.3    Peaking, 0.15     Peaking, 0.3
======= ===== ================= ================= ================= =================
typical 0 C   5.051 to 5.084    5.051 to 5.078    0.947 to 0.977    0.964 to 0.965
typical 100 C 5.035 to 5.077    5.085 to 5.102    0.947 to 0.970    0.950 to 0.956
slow    0 C   5.055 to 5.060    5.083 to 5.097    0.924 to 0.980    0.931 to 0.933
slow    100 C 5.035 to 5.057    5.118 to 5.129    0.950 to 0.982    0.943 to 0.959
fast    0 C   5.019 to 5.075    5.064 to 5.064    0.959 to 0.987    0.954 to 0.961
fast    100 C 5.037 to 5.071    5.071 to 5.074    0.961 to 0.983    0.944 to 0.952
======= ===== ================= ================= ================= =================

Bandwidths are in MHz and peaking in dB. The phase margin of the fitted loops is 73.061 to
73.064 degrees at the estimated load and 73.062 to 73.066 degrees at doubled load, because every
fit has the design's two cycles of delay and a gain ratio of 1.013 to 1.027. Doubled load moves
the bandwidth by at most 0.094 MHz (slow, FCW 20, 100 C) and the peaking by at most 0.048 dB.
The rows are met with about the same margin as at the estimated load, because the normaliser
measures the slower TDC and the smaller fine step.

Jitter
------

Integrated jitter from 10 kHz to 125 MHz at 5 GHz from the model at each corner's own
temperature (``jitter_ps``), an estimate from the ISF, .noise and quantisation, from run S. The
row ``jitter`` (at most 5 ps, stretch 4 ps) is held at typical only, and no row asks for it at
doubled load. The last two columns give the fine quantisation and gain dither terms.

======= ====== ============= ============ ======================== ========================
Corner  Temp   Total, 0.15   Total, 0.3   Fine and dither, 0.15    Fine and dither, 0.3
======= ====== ============= ============ ======================== ========================
typical 25 C   2.061 ps      1.750 ps     0.827 ps, 1.432 ps       0.603 ps, 1.045 ps
slow    100 C  3.243 ps      2.657 ps     1.406 ps, 2.435 ps       1.044 ps, 1.809 ps
fast    0 C    1.374 ps      1.226 ps     0.484 ps, 0.838 ps       0.351 ps, 0.607 ps
======= ====== ============= ============ ======================== ========================

Jitter falls with doubled load, by 15 % at typical, 18 % at slow and 11 % at fast. The fine
quantisation and gain dither terms scale with the fine step and fall by 26 to 28 %. The TDC
quantisation term rises by 12 to 16 % with the step (0.553 to 0.632 ps at typical), and the
ring's thermal and flicker terms move by under 3 %. The edge run agrees within 0.04 ps at each
corner and load (``jitter_edge_ps``, 1.732 ps at typical with doubled load).
