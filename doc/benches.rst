Benches
=======

Every figure of the results table comes from one of the benches below, run by ``signoff`` through
``signoff/ostrel.toml``. Transistor benches simulate the schematic with estimated wire loads
(cwire on every local net), because no analog block is drawn on ASAP7. Model figures come from
the loop model (``ostrel/model``), fitted in the same bench run from block simulations at the
row's corner. Each ngspice run has one thread.

Closed loop (lock)
------------------

The lock bench simulates the whole loop on transistors (about 1,600 devices) with the logic acting
through d_cosim. It starts from preset codes and a fractional fine code that it takes from its own
measurement of the two fine codes around 5 GHz and one medium step at its corner, measured at the
loop deck's 2.5 ps step over 32 periods (``ostrel/start_codes.json``, written by
``scripts/start_codes.py``). The preset start takes the shortest preset wait (``preset_wait`` at 1,
see ``doc/registers.rst``), so tracking starts two reference cycles earlier than with the reset
value and the run is 8 ns shorter. A reference phase step puts the start about 60 ps from the
setpoint. The logic pulls the phase in as type I at twice alpha and engages the integral once the
error has stayed within two TDC steps for 8 cycles. The SAFF clock dither runs with the logic's
levels once the integral is engaged. The logic subtracts it from each reading, so the bench takes
the phase error at the SAFF clock edge with every level at zero. The run tracks 35 reference cycles
and the held rows judge the last 25. The count row reads the hold register's five bits at each
falling edge of ckr, where the logic reads them, and counts the judged cycles whose count does not
advance by the control word modulo 32.

The bench then runs the loop model from the same start: a DCO fit that holds near the measured
codes, the TDC's tap delays from the line deck, the duty cycle of the run, the same preset, seeds
and alignment edge, and the same reference step. Agreement is the RMS difference of the two
trajectories over the tracked cycles, over the transistors' RMS. The model there counts at the
level-0 SAFF clock edge, because the bench runs no retimer deck; in lock no ring edge lies
between that edge and the retimer's decision. ``doc/plots/lock_*.png`` show the transients beside
the model's.

Retimer margin (tdc)
--------------------

The retimer and the first SAFF decide separately on which side of a DCO edge the reference fell,
so the tdc bench measures how far the retimer's decision lies from the reference edge in lock. Its
retimer runs hold the refbuf, the SAFF clock dither, the TDC with its SAFFs, the retimer and the
counter's clock input on transistors, with ckv_b and ckv_c driven by stand-ins for the node
buffers at exactly 4.0 and 5.0 GHz (FCW 16 and 20). The decision boundary is the time by which the
reference edge precedes a ckv_c fall, below which ckr moves to the next fall. It is found to 2 ps
by reference edges whose advance steps across it. In lock the ring's rising edge reaches tap 4 on
the SAFF clock edge with every dither level at zero. The margin is the smaller of the distances
from that lock phase to the boundary on the late side and, a period away, on the early side. It
leaves out the loop's own wander about the setpoint. The runs are made with every dither stage
at level 0 and at level 7. At level 7 the SAFF clock comes later by a delay that the bench
measures against the reference source's edges, and the lock phase of that run moves with it,
because the logic subtracts the levels and holds the ring on the level-0 edge. The bench also
prints the decision's time after the level-0 SAFF clock edge (``retimer_decision_20_ps``), which
the logic bench's plant takes at 0 and 100 C. The loop model itself still takes the decision at
the level-0 SAFF clock edge.

Loop model (model)
------------------

The model bench fits the DCO from runs at 0 C, 100 C and the corner's temperature (every other
band at the corner's temperature and a few at the others, the rest interpolated, each medium unit
on its own ring node, the fine step and the duty cycle). At the same temperatures it fits the TDC
from the tap delays of the tdc bench's line deck, and the SAFF clock dither from the dither
bench's deck, as the delay of each level of each stage after that stage's level 0 with the other
stages at level 4. The dither deck runs the shortest sequence that reads every level of every
stage (a settling cycle and 22 codes, level 4 of every stage once). It leaves out the dither
bench's cycles with every stage at 0, at 7 and at 4 again, which check that the stages add and
that a code repeats. The loop takes the decision delays, the lock setpoint (the middle of bin 4)
and the level delays at each cycle's temperature, linear between the fitted temperatures, so a
ramp moves the TDC step and the dither's size in seconds. A temperature outside the fitted ones
is refused rather than extrapolated. The held count is taken at the retimer's decision after the
level-0 SAFF clock edge, which the bench measures at FCW 20 at 0 C, the corner's temperature and
100 C with the tdc bench's retimer deck, the tdc left out and its SAFF clock inputs standing as
gate fins on fref_tdc (``model_retimer_decision_ps_0c`` and so on), linear between them. The
bench prints the mean TDC step and each stage's size in steps at every fitted temperature, and
writes its fits to ``model_fit.json``. The fit's line decks at 0 C and 100 C give each edge 600 ps,
and at the corner's temperature the line's edges come from the TDC noise transient, whose 0.5 ps
step puts the typical mean step 0.007 ps (0.09 %) below the line deck's 7.658 ps. The TDC and dither
decks took 73 to 78 s on one core at slow and fast (two temperatures) and 111 to 124 s at typical
(three), against about 21 s for the one line deck before, and a dither deck takes 17.6 s on the
short sequence against 18.6 s on the bench's own (slow, 0 C). From
these fits the model gives the measured closed-loop transfer (below), the ramp of 0 to 100 C in 1 ms and back at FCW 16
and 20, and the cold start with band search. Each term's share of the ramp's peak comes from the
loop equations, whose terms can be switched off one at a time, and ``scripts/ramp_terms.py``
prints it on the recorded fits. The bench does not print the terms. It holds every
normaliser estimate to the truth of its own fits at the codes and temperature where the
estimate is read: from a cold start and from presets with every seed 40 % high and 40 % low, at
FCW 16 and 20, each run a hold, a swing of 60 C and back and a hold of 20,000 cycles. It prints
each estimate's error and the worst of each kind (``period_error_pct``, ``gain_error_pct``,
``ratio_error_pct``, budgets 3, 7 and 2 %). The loop calculator in ``ostrel/loop.py``
gives 4.98 MHz and 0.95 dB of peaking with exact estimates, 4.47 to 5.52 MHz over a 10 % gain
error, and 12.5 MHz with 65 degrees of margin in the wide gear.

The bandwidth and peaking rows come from the transfer H(f) from reference phase to DCO phase,
measured in the model with the logic's own controller and every term on, at FCW 16 and 20 and
at 0 and 100 C (``ostrel/model/transfer.py``). Each case is a preset start at the codes band
search leaves, with every seed 40 % high, held for 65,536 cycles while the normaliser settles.
Tones on the reference then run for 2,048 cycles and 256 blocks of 4,096 cycles. The tones sit
on multiples of 61 kHz and all play at once, so that each reads the loop at the same wandering
gain estimate, and their sum has an rms of one mean TDC step. H is 1 less the error over the
modulation at each tone, averaged over the blocks, whose scatter gives each point's standard
error. A first run plays 16 tones from 0.3 to 60 MHz, and a second plays 8 more between the
neighbours of the highest point and 6 more inside the last -3 dB crossing. The bandwidth is
read linearly in dB over log frequency between the points either side of -3 dB, and the peaking
from a quadratic in log frequency through the five points nearest the highest, with 0 dB as
the gain at low frequency, which the integral path makes exactly one.

The sampled loop L(z) is fitted to each case by its gain ratio and its delay of 1 to 4 cycles,
and its bandwidth, peaking and phase margin are printed beside the measured ones with the
differences. The bench prints each case's figures with a suffix such as ``_16_0c``, the case
furthest from 5 MHz as ``bandwidth_mhz`` with ``bandwidth_least_mhz`` and
``bandwidth_greatest_mhz``, the greatest peaking as ``peaking_db``, and the least phase margin
of the fitted loops as ``phase_margin_deg``. The points of every case go to ``transfer.csv`` in
the run folder. Repeated with tones of 0.7 step and with seeds 40 % low at slow and fast, the
peaking moved by at most 0.035 dB and the bandwidth by at most 0.04 MHz. The sampled loop at the
gain ratio of the FCW 20 settle run is kept as ``settle_bandwidth_mhz``, ``settle_peaking_db``
and ``settle_phase_margin_deg``.

Before the loop runs, the bench estimates the ring's phase noise at the codes of 5 GHz from its
impulse sensitivity function and .noise (``ostrel/dco_noise.py``, about 4 minutes a run) and the
TDC's noise referred to its input from .noise (``ostrel/tdc_noise.py``, under a minute), as
``doc/noise.rst`` describes. Both are estimates, because ngspice has no periodic noise analysis
and its devices are silent in a transient. Every run of the model then draws the ring's thermal
and flicker phase noise and the TDC's noise from one fixed seed, so the estimates, the ramp, the
cold start and the transfer all run with noise. The jitter row (``jitter_ps``) is the root sum of the terms
``jitter_dco_thermal_ps``, ``jitter_dco_flicker_ps``, ``jitter_fine_quantisation_ps``,
``jitter_gain_dither_ps``, ``jitter_tdc_quantisation_ps`` and ``jitter_tdc_noise_ps``, each
source's spectrum taken through the transfer measured at FCW 20 and the corner's temperature and
integrated from 10 kHz to 125 MHz. Beside it, ``jitter_edge_ps`` comes from the spectrum of the
phase error at the reference edges over 65,536 cycles of an edge run with every noise seeded.
The curves go to ``phase_noise.csv`` in the run folder, and ``scripts/plot_phase_noise.py`` draws
them (``doc/plots/phase_noise_typical.png``). The reference is taken as noiseless.

Mismatch (mismatch)
-------------------

Every transistor in the circuits carries a threshold shift of ``mismatch_vt`` times a unit
Gaussian over the square root of its fins, and every deck sets ``mismatch_vt`` to 0 unless a
corner asks for mismatch. The mismatch bench runs at typical. It first fits the ring without
mismatch at the corner's temperature, and measures the SAFF clock dither's levels and, at the fast
corner, the line and the dither, all without mismatch. Then for each of ten fixed seeds (101 to
110, named in the bench) it sets ``mismatch_vt`` to the corner's 20 mV single-fin sigma with the
seed as ngspice's seed, and measures the ring's unit steps and duty cycle at the two reference
bands (near 5 and 4 GHz) and the line's decisions for both edge senses. Each SAFF's offset is
taken to first order as the threshold shift of its db input device less that of its d input
device, which ngspice shows after the run, over the rate at which its two taps move apart. The
other bands move as the nearer reference band moved.

Each seed's ring then runs in the model, with its own line and with the fast corner's line, whose
32 taps hold only half a period, so that the period comes from the half period and the duty ratio
learned in band search. At FCW 16 and 20 the model runs a cold start and 40,000 tracked cycles
at the corner's temperature, and the period, gain and ratio estimates over the last 20,000 are
printed with their errors against the seed's own fit, with the learned duty ratio against the
seed's. The transfer is measured as in the model bench, from seeds 40 % off. The rows take the
least and greatest bandwidth and the greatest peaking over every seed, line and control word, and
``samples`` counts the seeds whose every case ran. Each case also prints
``loop_gain_error_pct``, the gain ratio of L(z) fitted to its measured transfer less one: the loop
gain that the estimates leave through the line where the loop parks, which is what the budget of
7 % on the gain protects. The gain estimate's own error is taken against the ring's gain alone,
so with a mismatched line it also carries the local step over the mean one (``doc/design_notes.rst``,
gain estimate under mismatch). The bench prints the largest loop gain error in size. The model
runs carry no noise. The bench takes about 19 minutes on one core.

Logic (logic)
-------------

The logic bench runs the cocotb cases of ``tests/logic`` on Icarus and on Verilator, the long
normaliser cases on Verilator alone, and the reset test on Icarus, which fails on any unknown
output. The cases of the slow and fast corners close the loop around a plant
(``tests/logic/plant.py``) that is the loop model's DCO, TDC, SAFF clock dither, retimer and
counter, built from the model bench's fits of those corners (``tests/cases/model_fits.json``) and
the tdc bench's retimer decisions (``tests/cases/retimer_decisions.json``), stepped one reference
edge at a time. It samples through the loop model's own function (``ostrel.model.loop.sample``),
so the word and the held count are those of the model, and it carries the ring's and the TDC's
noise that the model bench estimated at the corner (``tests/cases/model_noise.json``), seeded per
case. The plant starts at the corner's own temperature and can be moved to another, which moves
the ring's fit, the TDC's decision delays, the setpoint, the dither's level delays and the
retimer's decision, measured at 0 and 100 C, by the same interpolation as the loop model. Two
cases ramp it by 60 C at four times the specification's rate and hold each node's ratio within
2 % at the end. Each of the three files is written by its generator in ``tests/cases`` and names
the runs that it was made from. A fit
recorded before the TDC was fitted over temperature holds one line at every temperature and even
dither levels over the stage sizes of 0.956, 0.975 and 1.056 steps. A case that needs another
ring takes a named perturbation of the plant (a rate offset or ceiling, a duty ratio, a scale on a
node's medium unit, one misread count).

Power (power)
-------------

The active power is that of the analog blocks on transistors at 5.004 GHz with the reference
running and the 100 fF clock-tree load, averaged over 4 reference cycles. The logic is not
included, because it is not simulated on transistors.

Planted faults
--------------

Two ``[[fault]]`` entries in ``signoff/ostrel.toml`` plant a circuit slip in a copy of the
project, each a patch in ``tests/cases/faults`` whose first lines say that it is a deliberate test
bug, and name the row that must fail. ``dco_fine_units.patch`` draws the DCO's fine units at 1 fF
instead of 0.267 fF; the normaliser learns the larger gain and the loop locks, but the jitter at
typical rises past its 5 ps limit (jitter row, model bench at typical). ``tdc_line_loads.patch``
draws the line's idle tap loads at four times their fins, so the step passes 15 ps at the slow
corner (tdc_step row, tdc bench at every corner and temperature). The tdc bench's line deck gives
each edge 1 ns to cross the line, room for about twice the step limit, so that a slow line prints its
step rather than stopping the bench.
