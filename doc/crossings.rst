Crossings
=========

The sign-off corners pair slow transistors with a low supply, 100 C and capacitors 10 % high, and
fast transistors with a high supply, 0 C and capacitors 10 % low. The specification's ranges also
allow the crossings of those settings. Each block's shortest bench was run once at four of them,
outside CI, with ``signoff sim -j 1 signoff/ostrel.toml BENCH --corner CORNER --at ...`` on commit
8f9dce0, whose circuits and block benches are those of the sign-off run on commit 6b564ed. The
lock, model, power and logic benches were not run at the crossings.

=================  ============================================  ==================================
Crossing           Settings                                      ``--at`` options
=================  ============================================  ==================================
slow, cold         ss, 0.665 V, 0 C, capacitors 1.1              ``--corner slow --at temp=0``
fast, hot, low     ff, 0.665 V, 100 C, capacitors 0.9            ``--corner fast --at temp=100
                                                                 --at vdd=0.665``
slow, small caps   ss, 0.665 V, 100 C, capacitors 0.9            ``--corner slow --at cscale=0.9``
fast, large caps   ff, 0.735 V, 0 C, capacitors 1.1              ``--corner fast --at cscale=1.1``
=================  ============================================  ==================================

Every run finished, every row that the benches print was met, and no block stopped working. The
TDC showed no decode error or bubble, the counter no count, hold or bypass error, and start-up
gave two ckr edges in reset, one retimed edge and no glitch from all four power-up states of the
retimer and the select. The slow corner at 0 C is already a point of the dco and tdc rows, and
those runs repeated the sign-off run's figures exactly.

Rows
----

==============================  ==========  ==========  ==========  ==========  ==========
Row (limit)                     Slow 100C   Slow, cold  Fast, hot,  Slow,       Fast,
                                (sign-off)              low         small caps  large caps
==============================  ==========  ==========  ==========  ==========  ==========
dco_low_end (at most 3.9 GHz)   1.439       1.582       2.861       1.737       3.050
dco_high_end (at least 5.1)     5.564       6.156       9.655       6.305       10.918
dco_band_overlap (at least 0)   648.9       714.6       1190.8      750.7       1329.2
tdc_step (at most 15 ps)        10.002      9.13        7.546       10.002      6.301
tdc_range (at least 140 ps)     319.89      292.08      241.42      319.89      201.62
==============================  ==========  ==========  ==========  ==========  ==========

The DCO figures are in GHz and MHz as the rows give them. At the two capacitor crossings the
TDC's line and sweep decks carry no capacitor that cscale scales, so their step and range equal
the corner's own.

Margins
-------

==============================================  ==========  ==========  ==========  ==========
Figure                                          Slow, cold  Fast, hot,  Slow,       Fast,
                                                            low         small caps  large caps
==============================================  ==========  ==========  ==========  ==========
retimer margin at FCW 20, level 0 (ps)          68.05       68.23       61.88       74.28
retimer margin at FCW 20, doubled wire (ps)     not read    61.22       51.97       69.26
counter capture margin (ps)                     78.59       83.86       75.98       87.86
DCO duty cycle (%)                              50.12       50.07       49.98       50.46
4 GHz tracking headroom (MHz)                   1077        307.6       898         279
SAFF clock dither stage sizes (steps)           0.978 to    0.955 to    0.882 to    1.042 to
                                                1.033       1.023       0.954       1.118
==============================================  ==========  ==========  ==========  ==========

At fast, 100 C and 0.665 V every block is 9 to 14 % slower than at the fast corner's 0.735 V, and
the figures move with it. The least retimer margin over the crossings is 51.97 ps, at slow with
small capacitors and doubled wire load, against 54.44 ps at the slow corner in the same run.

The SAFF clock dither's stage sizes move furthest. Each dither unit joins a capacitor that cscale
scales to a varactor that it does not, and the TDC step does not follow cscale, so capacitors at
0.9 shrink a stage to 0.88 of a step at slow and capacitors at 1.1 grow one to 1.12 at fast,
against 0.97 to 1.06 at the corners. The logic measures each stage's size by correlation and holds
it between 0.5 and 2 steps, so these sizes lie within its reach. The model and the logic were not
run at the crossings, so the time that the logic takes to learn these sizes there is not shown.

At slow with small capacitors the SAFFs' worst resolve time over the sweep read 99.8 ps against
69.7 ps at the slow corner. The figure is the longest decision over the sweep's samples and
depends on how near a sample lands to a tap edge, which the 1.6 ps shift of the reference path
moved. The word is read about 178 ps after the sample, and the sweep decoded without error.
