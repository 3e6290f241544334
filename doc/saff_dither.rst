SAFF clock dither
=================

The SAFF clock dither (``circuits/saff_dither.sp``) delays the rising edge of the SAFF clock by a
code from the loop logic, so that the mean TDC reading is linear in phase while the fine-gain LMS
runs. It has three stages in series, each of eight levels spanning about one TDC step. The logic
sets a new code while the reference is low, measures the size of each stage by correlation with
that stage's own bits, and subtracts it, as the loop model does. The block is meant to sit
between the reference buffer's input stage (frefi) and the input of the TDC clock gate that makes
gaten. It is not instanced in ``refbuf`` or ``ostrel_analog`` yet.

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
at 250 MHz at typical read 1.39 uW.

Integration
-----------

Inserting the block moves the SAFF clock later against fref_b by the added delay, where the
reference buffer now holds the two edges within a few ps. The loop parks the DCO edge against the
SAFF clock, so every DCO edge moves later against fref_b by the same amount. The retimer samples
fref_b on the falling edge of ckv_c, and the falling edge before fref_b then comes closer by the
added delay. At FCW 20 and the slow corner, with the setpoint 4 taps of 10 ps and half a period
of 100 ps, about 40 ps would remain. The count also assumes the small skew. When a DCO falling
edge lies within the skew between the retimer and the first SAFF, the held count and the TDC word
disagree by one cycle, and the band search guards only 4 steps around the reference edge, while
the added delay is 5 to 10 steps.

Taking the retimer branch from fref_dly instead of frefi keeps fref_b and the SAFF clock together,
so the present skew, the retimer's margin and the count relation hold. The retimer's edge then
moves with the code by up to 3 TDC steps, which the logic's 250 MHz clock can take. Note that the enable latch
opens when fref falls, up to 101 ps before fref_dly falls, so a change of ref_en can shorten the
last SAFF clock pulse by that much. The closed-loop run with the block and the logic's dither
comes with the integration.
