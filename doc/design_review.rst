Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who read only the
requirements and the plan. They worked concrete cases by hand and with the plan's own loop
equations and ran no circuit simulation. Each finding below was fixed in the plan. The last
column names the test or run that now covers it, or says that nothing covers it yet and which
part will.

.. list-table:: Findings on the plan
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Gains set in continuous time gave 6.2 MHz at a loop delay of two cycles and 7.3 MHz at three
     - serious
     - Gains designed in z for two cycles (alpha 0.092, rho 1.36e-3, 5.0 MHz, 0.95 dB); these are the
       logic's reset defaults
     - ``tests/logic/test_latency.py`` pins the RTL to codes moving on the rising edge after the
       capturing falling edge; ``tests/test_loop.py`` checks 4.98 MHz and 0.95 dB at d = 2 and the
       review's 6.17 and 7.34 MHz. ``tests/test_model_loop.py`` checks the model's step response
       against the sampled loop and its bandwidth at 4.98 MHz within 3 %. With the SAFF clock dither
       in the model the model bench prints the normalised loop at every corner (L3).
   * - R2
     - A fourfold wide gear had 24 degrees of margin at three cycles of delay, and acquisition ran on
       the reset gain estimate
     - serious
     - Wide gear of twice alpha and four times rho (12.5 MHz, 65 degrees); band search seeds the gain
       from two fine codes
     - ``tests/test_loop.py`` checks the wide gear's bandwidth and margin. The logic bench's cases
       ``gain_seed_high_by_40_percent_slow`` and ``gain_seed_low_by_40_percent_slow`` search, seed the
       gain within 10 % and lock on Icarus and Verilator. The model bench prints the cold start at
       every corner. The lock bench seeds the gain from its own two fine codes around 5 GHz.
   * - R3
     - Medium and fine banks could not track a 0 to 100 C drift where a unit is worth least
     - serious
     - Medium bank sized at the fast corner and 4 GHz to 1.25 times the drift plus half a coarse step
     - The dco bench prints the drift and the least headroom at 4 GHz (``headroom_4g_mhz``), and the
       model bench the least headroom over its ramps (``ramp_headroom_mhz``). The ramp rows stay
       open (L5).
   * - R4
     - The logic's clock could stop at power-up and on standby entry
     - serious
     - Reset holds en low and bypass high and clears the retimer's flop; bypass before stop, restart
       before release
     - The startup bench (refbuf, retimer, DCO, counter) starts from all four power-up states of the
       retimer's flop and select latch. At typical ckr followed the reference through reset in every
       start and ran retimed after the bypass was released, with no pulse under 100 ps once the
       power-up state had settled. That run was made outside the sign-off run, which runs only
       benches with rows; slow and fast were not run. ``tests/logic/test_reset.py`` checks en low and
       bypass high in reset. Standby and wake are not built yet (standby).
   * - R5
     - Realigning the reference to the measured DCO phase discarded the lock setpoint
     - serious
     - Realign the integer part only and set the fraction to the setpoint
     - The logic's ALIGN state does so; the lock bench measures the error from the setpoint. The wake
       row is not built yet (standby).
   * - R6
     - The count and the TDC could disagree by one cycle near the retimer's decision
     - serious
     - While tracking, the integer part comes from the prediction; TDC, counter and retimer are driven
       from one ring node
     - The lock bench prints ``count_errors`` at every corner. The tdc bench prints the retimer's
       late and early margins at FCW 16 and 20 with every dither stage at level 0 and at level 7
       (``retimer_margin_16_ps`` and ``retimer_margin_20_ps`` the smaller). With the retimer branch
       on frefi (commit 46469d1) FCW 20 kept 63.5 ps at slow and 100 C, 67.8 ps at typical and
       100 C and 73.5 ps at fast and 0 C (54.4, 60.1 and 68.2 ps with doubled wire load), and FCW
       16 25 ps more (``signoff sim`` of the tdc bench). Before, FCW 20 gave 37.4 ps at slow and
       100 C (design notes).
   * - R7
     - The count was captured behind the logic's clock tree
     - serious
     - A hold register in the counter block clocked by ckr straight from the retimer
     - The counter bench prints ``capture_margin_ps`` at 5.1 GHz: 76 ps at slow and 88 ps at fast,
       from ``signoff sim`` runs at each corner outside the sign-off run, which runs only benches
       with rows.
   * - R8
     - The closed-loop run time was underestimated
     - serious
     - 45 reference cycles from presets; the whole loop at every corner side by side
     - The lock bench prints its own steps and processor time; a timed slice is recorded in the
       design notes. The planted circuit faults aim at the model bench at typical and the tdc
       bench, never at a lock row; in the sign-off run on commit 9cf5039 both were caught, and the
       faults took 883 s after the rows' 3,635 s (``.ci/run`` 4,795 s).
   * - R9
     - The jitter budget understated the dither and the fine quantisation
     - minor
     - Dither as the first difference of a pseudo-random sequence, correlated against the sequence
     - The logic's dither is so built. The model bench prints the gain dither's share of the jitter
       (``jitter_gain_dither_ps``): 1.43 ps of 2.06 ps at typical (``signoff sim`` of the model bench at typical on commit 9a6534f)

Cases from a second review of the plan
--------------------------------------

.. list-table:: Second review
   :header-rows: 1
   :widths: 5 40 12 43

   * - Case
     - Failing case
     - Status
     - Fix or reason
   * - 1
     - In lock the TDC is too coarse to measure the fine-code gain or the period within budget
     - open, listed
     - Seen in the cocotb closed loop: with no phase noise the LMS settles 67 % above the true gain.
       The planned fix is a pseudo-random dither of the TDC sampling clock over one TDC step. Listed
       in signoff/pending until built.
   * - 2
     - Held count and TDC fraction refer to different DCO edges for half of all phases
     - handled
     - The phase detector adds one to the count when the DCO is low at the reference edge, alignment
       takes the integer nearest the predicted phase, and tracking uses the prediction. Band search
       takes a sample near the retimer's edge from the previous sample and the rate. The logic
       bench's ``count_of_a_low_dco_in_search`` and ``retimer_skew_in_search`` cases cover it. The
       count above 32 cycles a reference and the ratio seed at the end of the ring's range, which
       made the fast-corner count case and the slow-corner skew case fail, are fixed in the band
       search.
   * - 3
     - A control word changed during standby wakes in a band that can't reach it
     - partly built
     - Band search starts when the control word has changed, when no search has completed, or when a
       bank saturates (logic bench cases ``word_changed_while_locked`` and
       ``saturated_bank_starts_a_search``). Standby and wake are not built yet and are listed.
   * - 4
     - The mismatch check never exercises the half-period measurement
     - built
     - The logic learns the duty ratio during band search (logic bench case ``cold_start_at_16``).
       The mismatch bench runs each seed's ring through the model with the fast corner's line as
       well as its own, so the period comes from the half period and the learned duty ratio: the
       seeds' duty cycles lay 1.4 % below to 0.9 % above the nominal 50.3 %, and with the fast
       line the period estimates lay within 0.51 % and the gain within 3.3 % (``signoff sim`` of the
       mismatch bench at typical on commit 4d1787e). The loop gain that the estimates leave, the
       gain ratio of L(z) fitted to each measured transfer, lay 0.79 to 1.89 % above one over the
       ten seeds with either line, against 7 % in the gain budget; with the seeds' own lines the
       gain estimate read up to 9.56 % below the ring's own gain, which is the line's local step
       where the loop parks (sign-off run on commit 9cf5039; design notes, gain estimate under
       mismatch)

Review of the first loop
------------------------

The first loop was read as built, with the sampled loop equations run against the typical
transistor run. Each finding changed the plan.

.. list-table:: Findings on the first loop
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - A type II pull-in stores its error area in the integral, which leaves 15 ps 30 cycles after a
       75 ps step
     - serious
     - Type I pull-in at twice alpha with the integral held, then the integral engaged with the
       proportional difference moved into it
     - ``tests/logic/test_acquire.py`` (engage without a frequency step, a preset a third of a code
       off settling within two steps); the lock rows at every corner. In the sign-off run of the
       code of commit c6960e5, with the SAFF clock dither in the loop, lock_typical was met (1.21
       steps) and lock_corners missed at slow (2.28 steps), where a frequency error of a few MHz
       after the engage drifts, and the fast run aborted at a SAFF sampling edge. Replaying the
       runs' words into the logic traced the drift to start codes measured at another time step
       than the loop's. With codes measured at the loop's step over 32 periods, the fast abort
       fixed (M6) and 35 tracked cycles, the lock runs held 0.778 steps at typical, 0.578 at slow
       and 0.946 at fast (``signoff sim`` on commit 8c4c302)
   * - L2
     - Whole-code presets and a rounded fine code leave a dead band of up to half a code
     - serious
     - Fractional integral preset from the corner's two fine codes around 5 GHz; first-order
       sigma-delta on the fine code
     - ``tests/logic/test_acquire.py`` (a preset of 16.5 codes holds the phase within 1.5 steps, mean
       code 16.5); the lock rows at every corner
   * - L3
     - The gain LMS settles 67 % high in a noiseless lock; a half-step dither still leaves 0.65 to 1.78
       times the gain
     - serious
     - Subtractive dither of the SAFF clock over exactly one step, its size measured by correlation.
       In the model a single stage 20 % off one step still biased the gain 16 to 22 %, so the
       dither became three stages of eight levels in series, each size measured and subtracted
     - ``tests/test_model_normaliser.py``: with the model's CLOCK_DITHER option (stages of 0.8, 1.2
       and 0.8 steps, unequal levels) the gain, period and ratio estimates lie within 4.2 %, 0.6 %
       and 1.9 % at every corner at FCW 16 and 20 from seeds 40 % off either way. The delay block
       is joined in the transistor loop, and the typical lock run fits its stages at 0.942 to
       1.030 steps. The model bench includes the dither and gives the normalised loop at every
       corner (bandwidth and peaking met); from a preset start the fast corner's period keeps its
       seed, so its gain estimate reads 29 % low while the loop gain holds (period_fast). With the
       ring's and the TDC's noise seeded in the model, the period, gain and ratio estimates lay
       within 0.55 %, 4.2 % and 1.3 % at typical (``signoff sim`` of the model bench at typical on commit 9a6534f),
       and within 2.79 %, 5.89 % and 1.28 % at every corner and both wire loads from the cold and
       preset starts after a 60 C swing (sign-off run on commit 85f780a)
   * - L4
     - The jitter budget was set for steps the DCO does not have
     - minor
     - Budget recomputed with the built steps; the dither may run on a fraction of the cycles
     - The model bench sums the jitter by source with the built steps (fine step and TDC step at
       the codes of 5 GHz) through the measured transfer: 2.06 ps at typical, the dither on every
       cycle, against the limit of 5 ps and the stretch of 4 ps (``signoff sim`` of the model bench at typical on commit 9a6534f)
   * - L5
     - Spills and in-loop terms break the ramp budget
     - serious
     - Ratio within 2 %, each medium unit's step fitted on its own node, the sigma-delta of L2, the ramp
       peak printed by term
     - The model bench prints the ramp peak and its terms at every corner, with the ratio correction
       after each spill and the SAFF clock dither. Band search seeds each ring node's ratio from a
       one-code medium step on that node (cases ``node_seeds_slow`` and ``node_seeds_fast``). In
       the sign-off run on commit fad4399 the ramp peaked at 12.96 ps at typical, 15.59 ps at slow
       and 12.21 ps at fast, with no loss of lock and no band search
   * - L6
     - The lock run did not fit its held window or CI's time
     - serious
     - Pull-in plus 25 held cycles, codes measured only around 5 GHz, a 3 ps step if it agrees with 2 ps
     - The lock bench prints ``loop_s``, ``cpu_s`` and ``sim_steps``, and ``.ci/run`` prints each
       bench run's time against half its minutes, the lock runs' time a step and its own wall time.
       A 3 ps step failed and 2.5 ps was taken. Every transient deck uses KLU (12 % less time), and
       every ngspice run one thread (M5). The whole of ``.ci/run`` on commit d6c3a1f took 49
       minutes.
   * - L7
     - At typical the period is often visible only as a half period
     - minor
     - Choose the period path by the transitions seen, learn the duty ratio in band search
     - The logic learns the duty ratio during band search, and the model now does the same; from a
       cold start the model's period lies within 0.6 % at every corner
       (``tests/test_model_normaliser.py``). A preset start runs no search, so at fast its period
       keeps its seed (period_fast). The mismatch bench runs ten seeds at FCW 16 and 20 with each
       seed's own line and with the fast corner's line: the logic's learned duty ratio lay within
       1.7 % of each seed's ring and the period estimate within 1.5 % (``signoff sim`` of the
       mismatch bench at typical on commit 4d1787e, and the same in the sign-off run on commit
       9cf5039)

Review of the logic, model and corners
--------------------------------------

The logic, model and corners were read as built on main d5ba0e3, with a clean-clone run of
``.ci/run``, eight runs of the typical loop deck cut at 12 ns and thirteen runs of the saved fast
deck. Each finding changed the plan.

.. list-table:: Findings on the logic, model and corners
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The SAFF clock dither also delays the retimer's reference, so at FCW 20, slow and 100 C the
       late margin falls from 36.4 ps at level 0 to 9.8 ps at level 7 of every stage
     - serious
     - The retimer's reference is taken ahead of the dither, so it does not move with the levels,
       through a delay that puts the retimer's decision 1.0 to 1.8 TDC steps ahead of the level-0
       SAFF clock edge, where SAFF 0 reads the ring, so that the count relation and the edge guard
       hold; margins printed at levels 0 and 7
     - The tdc bench (``ostrel/tdc_runs.py``, ``ostrel/retimer_fit.py``, tests in
       ``tests/test_retimer_fit.py`` and ``tests/test_retimer_windows.py``) at slow and 100 C,
       typical and 100 C and fast and 0 C, estimated and doubled wire load: FCW 20 keeps 63.5 ps or
       more (54.4 ps doubled), level 7 within 0.2 ps of level 0 (``signoff sim`` on commit
       46469d1; saff_dither.rst, "Retimer reference"). The logic bench's plant takes the measured
       decision (``tests/logic/plant.py``) and the loop model counts where SAFF 0 reads the ring at
       the level-0 edge, within 0.8 of a TDC step of it (``ostrel/model/tdc.py`` ``retimed_count``);
       ``tests/test_model_tdc.py`` and ``tests/test_plant.py`` check that a dither level moves the
       word and not the count.
   * - M2
     - The lock bench's count row counted ring edges between reconstructed reference edges, so it
       passed whenever the held error did and never read the hold register
     - serious
     - The lock bench reads the hold register's count bits at each falling edge of ckr, where the
       logic reads them, and counts the judged cycles whose count does not advance by the control
       word modulo 32
     - ``ostrel/measure.py`` (``held_counts``, ``cycle_counts``, ``count_advance_errors``) with its
       tests in ``tests/test_measure.py`` (a known miscount, a swapped bit order, a missing cycle, a
       bit between levels, a missing bit); the lock bench at every corner, which read no count error
       in the 25 held cycles at typical, slow and fast (``signoff sim`` on commit 8c4c302 and the
       sign-off run on commit d6c3a1f)
   * - M3
     - A preset start never searches, so a control word written after a preset start is never
       reached
     - serious
     - A preset start loads its codes once in reset and counts as a completed search
     - ``rtl/sequencer.sv``; cocotb cases around the plant ``preset_then_word_changed_fast`` (a new
       word searches once and locks at 16) and ``preset_three_percent_off_slow`` (the clamped
       pull-in searches once and locks at 20, never at another word), on Icarus and Verilator in
       the logic bench; the model's controller takes the same rules (``tests/test_model_preset.py``)
   * - M4
     - A node ratio of zero can never recover
     - minor
     - Each node's ratio floored at half the mean of the others, and a one-code step that does not
       rise fails calibration
     - ``rtl/spill_ratio.sv`` (floor, and a least ratio of 2 fine codes because three zero seeds
       floor one another at zero) and ``rtl/band_search.sv``; cocotb cases
       ``ratio_seed_zero_spilling_up_slow`` (every node ends within 0.7 % of the plant's, no search)
       and ``falling_medium_step_fails_calibration_slow``; the model's ``floor_ratios`` with its
       known answers in ``tests/test_model_preset.py``
   * - M5
     - The sign-off started 19 runs at once on 8 cores beside the tests, with two-thread lock runs at
       raised priority, and 12 of 32 runs took more than half their minutes
     - serious
     - The lock rows stand first in the locked limits; ``signoff run -j`` with the machine's cores
       after the tests, one ngspice thread a run, no simulations side by side inside a bench
     - ``.ci/run`` prints each run's wall time against half its minutes and the lock runs' time a
       step. On a clean clone of commit d6c3a1f it took 2,921 s, every run under half its minutes
       (lock 2,408 to 2,815 s of 6,000, the slowest short run power at 665 s of 3,600) and the lock
       runs 30.7 to 33.7 ms a step
   * - M6
     - The fast lock run aborted with a time step too small 37.1482 ns in, near a reference edge
     - serious
     - Cause found in the loop deck's netlist: the SAFF and hold register outputs drove no load, so a
       late SAFF's output swung half the supply within one time step. Every bit that the logic
       reads now drives a flop's data pin over its wire (design notes, "Fast lock run aborts at a
       SAFF clock edge")
     - One-change runs of the saved fast deck and windowed replays (design notes); the lock bench
       ran to its end at every corner and at fast from two other start phases (``signoff sim`` on
       commit 8c4c302), and at every corner in the sign-off run on commit d6c3a1f
   * - M7
     - The logic bench closes its loops around a linear harness ring, not the loop model
     - serious
     - The cocotb plant is the loop model's DCO, TDC, retimer and counter with the corner fits
     - ``tests/logic/plant.py`` with its tests in ``tests/test_plant.py``; every case of the slow and
       fast corners runs around it, with the ring's and the TDC's noise and, in two cases, a 60 C
       ramp (70 cases, no failure, in ``signoff sim`` of the logic bench on commit 89debe6);
       the differences from the linear ring are in the design notes (Logic bench around the loop
       model)
   * - M8
     - After a preset start the period is never measured in lock at fast, so its seed stays 40 % off
     - serious
     - A preset start loads the duty ratio with its codes; the model bench judges every estimate
       against the bench's own measured truth
     - ``rtl/normalise.sv`` takes ``duty_seed`` as learned, and the lock bench seeds it from its own
       runs; cocotb ``preset_duty_seed_with_period_seed_40_percent_off_fast``. The model bench
       (``tests/test_model_estimates.py``) reads every estimate against its own fits from a cold
       start and from presets 40 % high and low at FCW 16 and 20; the causes of the misses found
       on the way (the duty ratio, 16-cycle seed trials, the gain LMS's wander) and their fixes
       in the logic and the model are in the design notes. In the sign-off run on commit 21705ea
       the period lay within 0.79 % and the gain within 4.6 % at every corner and wire load, and
       the ratio within 2.01 % (fast, FCW 16, after a 60 C swing, over its 2 % budget and listed
       in ``signoff/pending``). The model's controller is the logic to the
       bit (``ostrel/model/logic``): every module and the whole controller run in cocotb lockstep
       with the RTL, and ``tests/logic/test_twin.py`` finds every state, code and estimate equal on
       the words of the sign-off lock runs of commit 21705ea

Review of the lock at every corner and the logic against the model
------------------------------------------------------------------

The lock at every corner and the logic against the model were read as built on main d13bdab, with
a clean-clone run of ``.ci/run`` and a trial synthesis of the logic with Yosys's generic
``synth``. Each finding changed the plan.

.. list-table:: Findings on the lock at every corner and the logic against the model
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - The path from the TDC word to the fine code has half a reference cycle, 60 to 80 levels of
       logic at the slow corner
     - serious
     - Time the path in the flow at slow with ckr's real low time; keep two cycles of delay
     - Open (``loop_delay`` in ``signoff/pending``), and replaced by P1: synthesised alone onto the
       slow library the path takes 4.1 ns in the phase detector and 4.5 ns in the filter against
       about 1.75 ns. Two attempts at four cycles of delay were not merged. The second held only
       the decoder and its flags in the half cycle after the fall (+191.9 ps at slow before
       sizing), but failed 16 of the logic bench's cases (design notes, "Loop delay")
   * - N2
     - Bandwidth and peaking were computed from L(z) at one settle run's gain, not measured
     - serious
     - The rows read the transfer measured in the edge model by tones on the reference at FCW 16
       and 20, 0 and 100 C, every corner, after normalisation from seeds 40 % off, with L(z) beside
     - ``ostrel/model/transfer.py`` and ``tests/test_model_transfer.py``; the model bench at every
       corner. At typical the measured bandwidth lay at 5.04 to 5.08 MHz and the peaking at most
       0.98 dB, within 0.033 MHz and 0.036 dB of L(z) at the fitted gain, every fit at a delay of
       two cycles (``signoff sim`` of the model bench at typical on commit 9a6534f)
   * - N3
     - The ramp ran without noise and with the TDC at one temperature
     - serious
     - TDC taps, setpoint and SAFF clock dither levels fitted at 0 C, 100 C and the corner and
       interpolated each cycle; the ring's and the TDC's noise seeded in every run of the model
     - ``tests/test_model_disturbances.py``, ``tests/test_model_noise.py`` and the fit tests of
       ``ostrel/model/tdc.py``; the ramp rows at every corner. At typical the ramp peaked at
       14.17 ps with noise, 1.35 ps of it from the noise, with no loss of lock and no band search
       (``signoff sim`` of the model bench at typical on commit 9a6534f)
   * - N4
     - Standby power leaves out the logic
     - minor
     - The row says that it covers the analog blocks, and the logic's share comes from the flow
     - The README's standby row says analog blocks only; the flow is not built yet
   * - N5
     - Figures that did not name the run that made them
     - minor
     - Each figure names its run
     - The README's results name the sign-off run that made them, and the counter's capture margin
       and the start-up check (R4, R7) say that they come from ``signoff sim`` runs outside the
       sign-off run, which starts only benches with rows. R4 was run at typical only
   * - N6
     - The logic is too heavy to synthesise within CI
     - serious
     - Count cells before the first flow run; make the off-path arithmetic sequential
     - Band search, the clock dither's correlations and the node ratios' mean run on shared
       two-bit-a-cycle multipliers, the reciprocals' seeds come from the leading one, the spill
       ratio floors one node a cycle and the band search hands each node's ratio on, and
       ``scripts/synth.sh`` maps the logic onto the slow library in about 2 minutes (against 28
       minutes in ABC before). The logic with the register block is 30,999 cells flattened
       against the 20,000 aimed at, open in the ``flow`` row of ``signoff/pending`` (design notes,
       "Synthesis"). One multiplier shared by the two reciprocals would save about 1,400 cells but
       moves the recorded replays and marginal cases (design notes, "Reciprocals left
       combinational"). ``tests/test_synth.py``, the lockstep cases and the logic bench cover it

Review of the jitter, mismatch and fault landings
-------------------------------------------------

The jitter by source, the mismatch bench, the doubled wire loads and the two circuit faults were
read as built on main 17b8cdd, with a clean-clone run of ``.ci/run`` on another machine of the
same kind. The loop filter and the phase detector were synthesised one at a time onto the kit's
slow library and timed with OpenSTA.

.. list-table:: Findings on the jitter, mismatch and fault landings
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The path from the TDC word to the fine code fits neither half a cycle nor a whole one
     - serious
     - Split the path into whole cycles with one multiply on it, three cycles of delay with alpha
       0.082 and rho 1.2e-3, four with 0.076 and 1.05e-3 only if three cannot be timed
     - Open (``loop_delay`` in ``signoff/pending``). The product keeps two cycles of delay. A first
       attempt at four cycles missed at slow before sizing and failed six cocotb cases. A second,
       on the present logic, timed every stage at slow before sizing (word stage +191.9 ps, phase
       stage +26.2 ps, filter +180.3 ps, ``scripts/loop_timing.sh``), measured 5.15 to 5.18 MHz and
       at most 1.20 dB in the model at typical and held lock at every corner (0.72 to 1.11 steps in
       the lock bench), but failed 16 of the logic bench's 70 cases and 11 cocotb cases, so it
       was not merged. A timing study of three cycles with the filter's error in TDC steps met
       at slow before sizing (worst path +101.2 ps), so three cycles with alpha 0.082 and rho 1.2e-3 are the design to build, not
       four. A third attempt built them with the twin and measured 4.83 MHz and 1.18 dB in the
       model at typical, but one register of the integral's path misses by 542.2 ps at slow, and
       the lock and logic benches were not run on it (design notes, "Loop delay")
   * - P2
     - The flow's planted fault adds its whole run to CI
     - serious
     - Make the off-path arithmetic sequential before the first flow run; the flow under 15 minutes
     - Synthesis onto the slow library takes 122 s for the whole logic with the register block
       (``scripts/synth.sh ostrel_ctrl flat``, one core, design notes "Synthesis"), but the logic
       is 30,999 cells, not under 20,000. The flow and its run time are not built yet (``flow`` in
       ``signoff/pending``)
   * - P3
     - The tracking phase step aliases a wake after a 20 C change
     - minor
     - Wake measures frequency from the count and the TDC over 8 cycles
     - Not built yet (``standby`` and the wake row in ``signoff/pending``). The sequencer keeps its
       states open for standby, and the register block holds the standby request
   * - P4
     - CI's time leaves no room for a slower machine of the same kind
     - serious
     - Tests beside the sign-off; a preset start that aligns sooner; no planted fault rerunning
       more than 10 minutes of work; CI under 70 minutes where the lock runs take 45 ms a step or
       less
     - ``.ci/run`` runs the tests beside the sign-off and prints the rows' and the faults' wall
       times apart and the lock runs' time a step. CTRL's preset wait of two cycles starts
       tracking at reference edge 5 instead of 7 (typical lock run 69,351 steps against 72,869,
       ``signoff sim`` on the register block's commit 3a33078). The model bench, which the fine
       units' fault reruns, took 634 to 671 s at typical against 926 s (40 kicks of the ring
       instead of 64, shorter line decks in the fit, no repeated settle runs), still above 10
       minutes (``fault_time`` in ``signoff/pending``). On a clean clone of commit 2c645a7
       ``.ci/run`` took 4,691 s: the tests 454 s beside the sign-off, the rows 3,943 s and the
       faults 713 s, with the lock runs at 43.6 to 47.4 ms a step, so the 100-minute bound applied.
       The model bench now takes 24 kicks of the ring, shares mid-scale DCO runs, takes the
       corner's line from the TDC noise transient and saves only the vectors it reads. On a clean
       clone of commit d81ec97 ``.ci/run`` took 4,642 s (tests 507 s, rows 3,791 s, faults
       809 s, lock runs at 40.4 to 45.3 ms a step), and the fine units' fault reran the model
       bench in about 690 s, still above 10 minutes (``fault_time`` in ``signoff/pending``)
