SAFF clock dither
=================

The SAFF clock dither (``circuits/saff_dither.sp``) delays the rising edge of the SAFF clock by a
code from the loop logic, so that the mean TDC reading is linear in phase while the fine-gain LMS
runs. It is part of normal operation and is enabled by CTRL bit 2 (``saff_dither``,
``doc/registers.rst``). It has three stages in series, each of eight levels spanning about one
TDC step. The logic sets a new code while the reference is low, measures the size of each stage
by correlation with that stage's own bits, and subtracts it, as the loop model does. The block
sits in ``ostrel_analog`` between the reference buffer's input stage (frefi) and the TDC clock
gate, which takes its output (fref_dly). The retimer branch takes frefi, ahead of the block.

Circuit
-------

Each stage is two inverters of the delay line's size, and the output of the second carries a
switched load of seven equal units: one on the stage's low bit, two on the middle bit and four on
the high bit. Equal units keep the level steps even. A unit is a 3-fin pmos varactor with source
and drain on the bit's control net, in parallel with a 0.11 fF capacitor switched to ground by a
1-fin rvt nmos on the same net. Against the tap delay, the varactor's share of a level shrinks from
the fast corner to the slow one and the capacitor's share grows, so the sum follows the TDC step
over process, supply and temperature. The loaded node is low while the reference is low and
rises on the sampling edge. An off unit's floating net is therefore pushed up on that edge, and
its switch stays off. Each bit has a local two-inverter buffer whose fins follow its weight.
Two inverters drive the output, the first equal to a stage input so that the last stage sees the
same load as the others, the second the size of frefi's present driver.

The block holds 94 transistors and 21 capacitors. Every local net carries {cwire}, and the unit
capacitors scale with {cscale}.

Ports
-----

========== ========= ==========================================================================
Port       Direction Function
========== ========= ==========================================================================
vdd, vss   supply
fref_in    input     buffered reference (frefi)
fref_dly   output    delayed reference for the TDC clock gate input
d0 to d2   input     level of stage 0, d0 the least significant bit; a high bit adds its units
d3 to d5   input     level of stage 1, d3 the least significant bit
d6 to d8   input     level of stage 2, d6 the least significant bit
========== ========= ==========================================================================

A code must change only while the reference is low. The dither bench changes it 250 ps before
the rising edge, and no shorter setup was run.

Characterisation
----------------

The dither bench (``benches/dither.py``, ``signoff sim signoff/ostrel.toml dither``) drives the
block from a copy of the reference buffer's input stage with the retimer branch's nand on frefi,
and loads it with a copy of the TDC clock gate, its 32-fin driver and the gate fins of the 32
SAFF clock inputs. The reference source has 20 ps edges behind 300 ohm. Every stage runs through
its eight levels with the other two at level 4, one reference edge a level, and then all stages
at 0, 7 and 4. The delay is taken from frefi to fref_dly at half the supply. Each stage's size is
eight times the least-squares delay a level, divided by the mean TDC step that the tdc line deck
gives at the same corner and temperature. The level spread is the largest departure of a level
step from the stage's mean level step. The bench runs at 0 C, 100 C and the corner's own
temperature, and has no rows yet.

Results of ``signoff sim`` at each corner:

======= ===== ======== ======================= ============ =========
Corner  Temp  TDC step Stage sizes (steps)     Level spread Delay at
        (C)   (ps)     stage 0, 1, 2           (%)          mid (ps)
======= ===== ======== ======================= ============ =========
typical 0     7.456    0.956, 0.961, 1.013     2.9          63.8
typical 25    7.659    0.957, 0.962, 1.019     3.0          65.5
typical 100   8.174    0.961, 0.965, 1.028     3.1          69.7
slow    0     9.129    0.978, 0.983, 1.033     2.2          82.5
slow    100   9.999    0.989, 0.993, 1.056     2.9          90.0
fast    0     6.301    0.971, 0.976, 1.031     6.9          51.1
fast    100   6.902    0.971, 0.975, 1.040     7.6          55.9
======= ===== ======== ======================= ============ =========

Every stage is monotonic at every corner and temperature, and the smallest level step is 0.112
TDC steps. The delay with every stage at 0 is 41.8 ps at its least (fast, 0 C), and with every
stage at 7 it is 101.4 ps at its most (slow, 100 C). The output's 20 to 80 % edge is 4.6 to 6.2 ps
against 3.0 to 3.9 ps at frefi, and the SAFF clock's edge behind the gate is 8.1 to 10.4 ps.
The mid code read the same delay each of the four times it came. Under ``signoff sim``, with two
simulators at a time, the bench took 189 and 231 s in two runs at typical, 142 s at slow and
162 s at fast.

Cost
----

Inserted, the block adds 51 ps (fast, 0 C) to 90 ps (slow, 100 C) to the SAFF clock at mid code,
and 42 to 101 ps over all codes. At 250 MHz it draws 1.4 uW at typical (1.2 uW at slow, 1.7 uW at
fast), mostly the switched load and the output buffer, scaled from the bench's 1 GHz runs. A run
at 250 MHz at typical read 1.39 uW. The block sits ahead of the enable gate, so it keeps switching in
standby while the reference runs.

Integration
-----------

The block is instanced in ``ostrel_analog`` rather than in ``refbuf``, so that both remain leaf
cells of the sign-off configuration. The reference buffer passes its input stage's output out on
frefi and takes the block's output back on fref_dly, which drives the TDC clock gate and the
enable latch. The level bits are pins of the analog top, driven by the logic through the
cosimulation wrapper as the other control bits are.

=============== ======================== ========================================================
Signal          Where                    Function
=============== ======================== ========================================================
frefi           refbuf output            buffered reference into the block
fref_dly        refbuf input             delayed reference for the gate and the enable latch
dither0 to 8    ostrel_analog inputs     level bits d0 to d8 of the block, from the logic
saff_dither     wrapper output bits      ``saff_dither[8:0]`` of the logic, bit 159 the lsb
                159 to 167
saff_dither_en  wrapper input bit 118    enables the dither and its subtraction, tied high in
                                         the lock deck (``top.Start.saff_dither``)
=============== ======================== ========================================================

Decks without the logic hold the levels fixed. The tdc and startup benches hold every stage at
level 0, as the logic does outside tracking, and the power bench holds every stage at level 4,
near the mean level in lock, on a supply of its own.

The enable latch is clocked by fref_dly, so a change of ref_en reaches the gate only while its
input is low. A latch clocked by fref opened up to 101 ps early and let a runt SAFF clock pulse
through (design notes, "Enable latch opened ahead of the dithered clock").

The benches that hold the levels fixed gave these figures at typical with the block joined
(``signoff sim``, commit 05a7073), beside the sign-off run on commit 5762d9c:

===================================================== =============== ===============
Figure                                                Joined          Before
===================================================== =============== ===============
Skew from fref_b to fref_tdc at 0 and 100 C (ps)      -2.35, -2.52    -2.35, -2.49
Retimer margin, FCW 20, 0 and 100 C (ps)              54.4, 48.6      52.8, 48.4
Retimer margin, FCW 16, 0 and 100 C (ps)              79.4, 73.6      77.8, 73.3
Retimer margin, FCW 20, doubled wire load (ps)        40.2, 33.7      40.0, 34.1
Active power at 5 GHz (mW)                            1.063           1.062
Power of the block in the loop, level 4 (uW)          1.345
Standby power (uW)                                    4.277           3.037
Start-up: least reset and retimed edges, glitches     2, 1, 0
===================================================== =============== ===============

The logic moves the levels only in the tracking state, after the engage, and subtracts each
stage's estimated size from the reading. The lock bench therefore takes the phase error at the
SAFF clock's edge with every level at zero. That edge is the block's input edge plus the delay
from frefi to fref_tdc on the reference edges before tracking, which must agree within 1 ps. The
bench also reads the levels on each tracked edge and fits each stage's size in TDC steps from
the SAFF clock's delay over the tracked cycles.

The typical lock bench with the block joined (``signoff sim``, commit 05a7073) held the error
within 1.211 steps over the last 25 of 32 cycles, from a start of 59.51 ps, with no count error
and 51.89 % agreement with the model, against 1.262 steps, 59.3 ps, 0 and 52.5 % in the sign-off
run on commit 5762d9c. The levels first moved on the 16th tracked edge, after the engage, and
took 11 codes over the remaining 17. The delay from frefi to fref_tdc read 69.52 ps at level 0,
within 0.01 ps on every edge before tracking, and spanned 19.6 ps while dithered. The fit gave
stages of 0.942, 0.952 and 1.030 TDC steps, against 0.957, 0.962 and 1.019 from the dither bench
at typical and 25 C, and left no edge more than 0.14 ps from it. Read at the dithered clock's
own edge, the same run's held error would be 3.55 steps. The loop deck took 67,183 steps and
7,218 s of processor time in 4,630 s on two ngspice threads, against 67,112 steps and 7,081 s
before.

Retimer reference
-----------------

The retimer branch of the reference buffer takes frefi, ahead of the block, so fref_b does not
move with the levels. While tracking, the logic subtracts the levels from the reading and holds
the ring's arrival at the setpoint tap on the SAFF clock edge at level 0. A reference that
followed the dithered edge would move toward the next ckv_c fall by up to 27 ps (every stage at
level 7, slow and 100 C). The branch is an open nand, two stacked one-fin inverters each loaded
by a two-fin gate, and a two-fin driver. Its delay follows the TDC step, and it puts the
retimer's decision 1.0 to 1.8 steps ahead of the level-0 SAFF clock edge. That is about where
SAFF 0 reads the ring, 1.75 steps back along the line, so the held count and the first SAFF
agree on which side of a ring edge the reference fell, and the logic's count relation (the count
less one when the word shows the ring low) and its edge guard of 4 steps hold as they did. A
branch that centred the window exactly (about 5 steps ahead) would have given about 97 ps each
side but put ring falls between the decision and SAFF 0, where the count reads one low; on the
logic bench's plant a retimer 6 steps ahead stopped a slow search from locking. In lock the same
ckv_c fall captures as with the old branch on fref_dly, so ckr and the held count keep their
edges.

In bypass ckr follows fref_b, so its falling edge, on which the logic changes the levels, comes
15 to 31 ps ahead of fref_tdc's at level 0 (refbuf_skew_ps) instead of with it. The logic holds
the levels at 0 outside tracking, so only a bypass taken while tracking, as the planned standby
entry does, changes them there.

The tdc bench runs the retimer at FCW 16 and 20 with every stage at level 0 and at level 7. At
level 7 the SAFF clock comes D later, measured in both runs against the reference source's
edges, while the loop still holds the ring's arrival on the level-0 edge, so the lock phase of
that run moves D later. The late margin is the distance from the lock phase to the decision, and
the early margin is the period less the late one. The figures below come from the sign-off run
of ``.ci/run`` on a clean clone of commit 21705ea. Each cell gives the late and the early margin
in ps.

======= ==== ========= ============ ============ ============ ============ ======== ====
Corner  Temp Wire load FCW 20,      FCW 20,      FCW 16,      FCW 16,      Decision D
        (C)            level 0      level 7      level 0      level 7      (ps)     (ps)
======= ==== ========= ============ ============ ============ ============ ======== ====
typical 0    estimated 72.2, 127.8  72.3, 127.7  97.2, 152.8  97.3, 152.7  -12.0    19.1
typical 0    doubled   64.5, 135.5  64.8, 135.2  89.7, 160.3  90.1, 159.9  -10.7    17.2
typical 100  estimated 67.9, 132.1  67.8, 132.2  92.7, 157.3  92.7, 157.3  -11.2    21.1
typical 100  doubled   60.1, 139.9  60.3, 139.7  85.3, 164.7  85.5, 164.5  -10.4    19.1
slow    0    estimated 68.0, 131.9  68.1, 131.9  93.1, 156.9  93.3, 156.7  -16.3    24.0
slow    0    doubled   58.7, 141.3  58.9, 141.1  83.9, 166.1  84.1, 165.9  -15.8    20.9
slow    100  estimated 63.5, 136.5  63.5, 136.4  88.6, 161.4  88.7, 161.3  -16.3    26.6
slow    100  doubled   54.4, 145.6  54.5, 145.5  79.5, 170.5  79.7, 170.3  -16.7    23.3
fast    0    estimated 73.5, 126.5  73.6, 126.4  98.5, 151.5  98.5, 151.4  -7.6     16.5
fast    0    doubled   68.3, 131.7  68.2, 131.8  93.1, 156.9  93.1, 156.9  -6.7     15.2
fast    100  estimated 69.7, 130.3  69.7, 130.3  94.7, 155.3  94.7, 155.3  -6.7     18.0
fast    100  doubled   63.3, 136.7  63.3, 136.7  88.4, 161.6  88.3, 161.7  -5.1     16.8
======= ==== ========= ============ ============ ============ ============ ======== ====

The decision is the time of the retimer's decision boundary after the level-0 SAFF clock edge
at FCW 20 (retimer_decision_20_ps). A ckv_c fall that comes later than that captures the
reference edge, so a negative decision lies ahead of the SAFF clock edge. D is the level-7
shift of the SAFF clock (retimer_shift_20_level7_ps). Level 7 reads within 0.4 ps of level 0.
The branch keeps switching while the reference runs, so the reference buffer's power at typical
rose from 2.97 to 3.27 uW and standby power from 4.362 to 4.615 uW, while active power stayed at
1.064 mW (power bench, sign-off runs on commits 553f436 and 21705ea). With the branch on fref_dly (commit
22a7a36, slow and 100 C) the same runs gave late margins of 37.4 and 10.8 ps at FCW 20 and 62.4
and 35.8 ps at FCW 16, at levels 0 and 7. With doubled wire load they gave 17.2 ps at level 0,
and at level 7 the capture moved to the next ckv_c fall.
