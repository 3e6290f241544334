Design notes
============

Each entry is a failure met while designing, with its cause and its fix.

Logic and cosimulation
----------------------

Cosimulation ports over 32 bits
  The wrapper was planned with one 128-bit input and one 160-bit output. ngspice's d_cosim shim
  shifts a plain integer by the bit index, so Verilator's wide port types do not compile. The
  wrapper now has four 32-bit input words and five 32-bit output words, declared most significant
  first. Verilator keeps declaration order within a size class, so an instance bracket still
  runs from din[127] down to din[0].

Reset at time zero under Verilator
  Without ``--x-initial-edge`` Verilator applies no reset while ``rst_n`` is low from time zero,
  so ``bypass`` read 0 and the codes were wrong before the first clock. In the transistor deck the
  retimer would then never clock the logic. The library is built with ``--x-initial-edge`` and
  every deck starts with ``rst_n`` low.

``medium`` is a keyword
  SystemVerilog reserves ``medium``, so the bank code signals are named ``*_code``.

A new control word shows as a slip
  The prediction of the DCO phase adds the control word, so on the edge where the word changes
  the tracked and counted integer parts differ and the slip flag rises. A locked loop counted
  this as a loss of lock before the new search began. Losses are not counted on the edge where
  a changed word starts a search.

Count near the retimer's edge in a band search
  The held count is taken on the first DCO falling edge after the retimer sees the reference, and
  the logic adds one edge when the TDC shows the DCO low. When a falling edge lies within the skew
  between the retimer and the first SAFF, the two disagree and the count is one off. In lock that
  edge is half a period away, but in a band search the phase rolls through every value. In the
  behavioural loop a skew of 3 TDC steps put the measured fine gain 65 % off, and at FCW 16 an
  alignment on such a sample left a slip flag on every cycle, so lock was never asserted. In a
  search, a sample whose falling edge is within 4 steps of the reference edge now takes its
  integer part from the previous sample and the rate between the last two clear samples, and
  alignment after a search uses that phase. A preset start still aligns on the count.

True slip while tracking
  While tracking, the integer part of the DCO phase is the one nearest the prediction, and the
  count only flags a slip. When the ring truly gained or lost a cycle, the count then differed
  from the tracked integer part on every later cycle, so the slip flag stayed set and lock was not
  asserted again until a new search. A count that differs by the same number of cycles on 4
  samples in a row is now taken as a true slip. The reference accumulator and the DCO phase both
  move by it, so the flag clears and the phase error does not step, and lock returns 64 cycles
  later. A single misread count still raises the flag for one cycle only. The case
  ``true_slip_is_realigned_slow`` slips the ring by one cycle each way.

Settling after a preset start
  In the behavioural closed loop the normal gear took 12 reference cycles to bring a 55 ps start
  error within two TDC steps, which leaves little margin in a 45-cycle transistor run whose last
  25 cycles are judged. A preset start now tracks in the wide gear (twice alpha, four times rho,
  12 MHz) for 16 cycles and then shifts to the normal gains. The same start settles in 6 cycles.
  On transistors this type II gear left a long tail, and it was replaced by the type I pull-in
  described under the closed loop.

Gain estimate in a noiseless lock
  With no phase noise the LMS settles about 67 % above the true fine-code gain (0.0100 against
  0.006 UI per code at 8 ps steps). In lock the loop parks the DCO edge at a TDC boundary, where
  the TDC's local gain is well above its mean, and a one-code dither moves the phase by only 0.15
  of a step. With 0.01 UI of random phase a cycle the estimate stays within 3 to 5 %. The 45-cycle
  lock run is too short for the LMS (time constant about 4096 cycles) to move the estimate. The
  fix is the dithered SAFF clock described under the loop model.
  Once the sigma-delta held the frequency exact, the edge no longer parked on a boundary but
  wandered through the setpoint bin, where the error reads zero. In the model the one-code dither
  then shows only near the bin's edges, and the estimate falls to 0.05 to 0.7 of the true gain or
  to its floor at every corner, which leaves no normalised loop to judge.

  The logic now has the three-stage dither as the model runs it (``clock_dither``). Its levels
  leave on ``saff_dither`` and change on the falling edge of ckr, while the reference is low, and
  the levels that were applied to a word are taken with that word on the same edge, because the
  pins already show the next levels when the word is decoded. Each stage's level times its size
  estimate comes off the reading before the phase step is formed. The harness ring delays its
  SAFF clock by the three stages' true delays (0.8, 1.2 and 0.8 steps, unequal levels). From a
  gain estimate and stage sizes put 40 % off once tracking, after 24,000 cycles the gain lies
  1.6 to 4.2 % low and each size within 2.6 % at the slow and fast corners' figures at FCW 16 and
  20. The circuit that delays the SAFF clock is now placed in the analog top, and the lock deck
  enables the dither through the wrapper's ``saff_dither_en`` (SAFF clock dither, Integration).

Spills from a ratio 10 % off
  The logic now keeps one medium-to-fine ratio for each ring node and measures it after each
  spill, with the model's windows, gates and spill-back rule (``spill_ratio``). The RATIO output
  reads the mean of the three. In the harness with node b's unit 4.6 % larger, a preset start
  with the ratio seeded 10 % high at the slow corner lost lock on each of the first three spills,
  one per node. A ratio 10 % off moves the frequency by 1.4 fine codes on a spill, 7.3 MHz at
  slow, and the phase error stays beyond a quarter UI for 4 cycles. Each node's first
  measurement came within 0.06 % of its unit, and no spill lost lock after that. The band
  search seeds the ratio within about 3 %, so a cold start is not expected to see this. At the
  fast corner (2.1 MHz a fine code) the same seed 10 % low lost no lock. With seeds 40 % low
  one node spilled back twice in each case, the spill-back rule raised its ratio by a quarter
  each time, and a later window measured it. All four cases end with every node within 0.06 %.

Preset start without a search
  A preset start was kept out of band search so that the lock bench would see the loop it was
  built for, and the sequencer gated both a changed control word and the search after a bank
  limit with ``preset_start``. After a preset at FCW 20 at fast, a word of 16 written while
  locked left the ring at 5.0 GHz. The four extra cycles vanished in the wrap of the 5-bit count,
  the slip flag rose on 7 cycles in 8, lock never returned and nothing searched. A preset 3 % off
  the word (0.6 of a cycle a reference) was pulled to 21 cycles a reference, because acquisition
  took the integer part nearest the prediction.

  A preset start now counts as a completed search of the word it started at. A new word, or a
  bank limit while tracking, starts a band search as after a cold start, and the search counter
  counts it. Acquisition takes the integer part from the count, placed within 16 UI of the
  prediction, so a ring off the word shows as a growing error. A pull-in that reaches its
  64-cycle limit with the fine code clamped cannot reach the word, and with its error saturated
  the tracking loop would slip whole cycles, so it starts a band search as well. Alignment after
  a preset still uses the count. In the harness at fast the new word of 16 starts a search at
  once, and the loop locks at 16 with one search and no loss. A ring 3 % fast or slow at slow
  clamps the fine code in the pull-in, searches once and locks with the held count advancing by
  20 (``preset_then_word_changed_fast``, ``preset_three_percent_off_slow``).

Ratio of a node at zero
  A one-code medium step that did not rise in band search seeded its node at zero, and
  ``ratio_seed`` 0 seeded every node there. With a ratio of zero the spill threshold is the
  2-code margin and the integral is not preloaded, so each spill moves the frequency by a whole
  medium unit (about 50 MHz). A first measurement must lie within a factor of 2 of the ratio and
  a spill back raises it by a quarter at most, so the ratio stayed at zero until the next search.

  The band search now fails calibration when any of its three one-code steps does not raise the
  rate. Each node's ratio is held at half the mean of the other two and at 2 fine codes at least,
  however it was seeded, measured or raised. A node not yet measured is raised on every spill
  back, not only from a settled integral, because a ratio far too low makes the loop spill to and
  fro so that no window settles, and its first measurement replaces the ratio anyway. In the
  harness at slow, a preset with ``ratio_seed`` 0 on a ring that slows by a medium unit every
  1,500 cycles raised node a from 2 to 7.6 codes in its first run of spills back and forth while
  the floor lifted nodes b and c. Every node was measured within 0.08 % by cycle 11,517. Lock was
  lost on six spills, none after the last node's first measurement, and the loop never searched
  (``ratio_seed_zero_spilling_up_slow``). A ring whose node b unit lowers the rate by a quarter
  of a unit ends its search in the failure state without lock
  (``falling_medium_step_fails_calibration_slow``).

Seed trials of 64 cycles
  The band search read its two fine trials (fine codes 8 and 24) and its three ratio codes over
  16 reference cycles each. Both ends of a trial are read to one TDC step, so at fast and FCW 16
  the model seeded a node's ratio up to 4.7 % off (Ratio seeds quantised by the TDC). These trials
  now run 64 cycles, as in the model, and the binary trials of the coarse and medium search stay
  at 8 cycles. The step sum of a trial takes one more bit and the step errors two. Each shift that
  turns them into an estimate grows by two (the gain 8, the fine target and the ratio steps 18,
  the centre correction of the fine trials 40 and the period correction of the steps 22), so the
  registers keep their scales and a ring gives the same estimates within their lsb. In the plant
  at fast and FCW 16 the seeds came within 0.22, 0.20 and 0.52 % of the plant's node ratios at the
  chosen codes (0, 17, 19), where the 16-cycle trials left 1.01, 0.78 and 1.96 %
  (``ratio_seeds_of_a_cold_start_at_16_fast``). In ``node_seeds_slow`` and ``_fast`` every step
  lies within 0.39 % of its unit, against 1.02 % before.

  A cold start reaches tracking 241 to 245 reference cycles (about 0.97 us) later, at cycle 476
  to 492 of the plant's cases in place of 235 to 247. The cases that ran a fixed number of cycles
  through a cold start or a new word's search were lengthened by 250 cycles, and the check of
  each trial's step error now averages the ring's rate over 64 cycles for a seed trial.

Gain LMS gear
  The gain LMS takes its error times 2^-11 (``GAIN_SHIFT``) until it has tracked for 16,384
  cycles (``GAIN_GEAR_CYCLES``) and times 2^-13 (``GAIN_SHIFT_HELD``) from then on, as the model
  does (Gain estimate with doubled wire loads). A counter in the normaliser counts the cycles in
  the tracking state and stops at 16,384. It clears in reset, in the preset wait and when a band
  search starts, so a loss of lock and its pull-in do not restart it. In the plant at slow and
  FCW 20 after a preset start, each of 8,109 gain updates up to tracking cycle 16,378 moved the
  estimate by the 2^-11 step of its error, and each of 967 updates from cycle 16,384 by the
  2^-13 step. A new word then searched, and the 1,066 updates over the next 2,122 tracking cycles
  took the 2^-11 step again (``gain_step_held_after_16384_tracking_cycles_slow``). The normaliser
  cases, whose last 7,600 cycles now run at 2^-13, learned the gain within 0.7 to 6.0 % low,
  against 0.6 to 5.9 % before.

  The two rules add 25 flip-flops:

  ================== =========== ======= ========
  Register           Module      Before  After
  ================== =========== ======= ========
  tick               band_search 5       7
  sum                band_search 26      27
  error_below/above  band_search 2 x 27  2 x 28
  error_low          band_search 27      28
  ratio_error        band_search 4 x 27  4 x 28
  gear_count         normalise   none    15
  ================== =========== ======= ========

  The widest product of the search, the centre correction, grows from 22 x 22 x 17 to
  24 x 24 x 17 bits.

Gain estimate without the SAFF clock dither
  ``saturated_bank_starts_a_search_slow`` ran its 72,000 cycles of drift without the SAFF clock
  dither. After its second search the loop parked within 0.02 UI of the setpoint, and as under
  Gain estimate in a noiseless lock the gain estimate fell from 0.0059 to its floor (0.00024 UI a
  code) within 14,000 cycles. The fine code then swung across the bank, and at the last cycle the
  ring ran 0.069 cycles a reference off the word, against the case's limit of two fine codes
  (0.012). Before the 64-cycle trials the estimate fell the same way (0.0061 to the floor by cycle
  60,000) and the case passed only because it had climbed back to 0.0009 by the last cycle. The
  loop runs with the SAFF clock dither on transistors, so the case now drifts with it enabled, and
  the estimate stays within 0.0055 to 0.0069. A logic that tracks with the dither off still has
  no guard against this fall.

Preset trace from older logic
  ``tests/cases/make_preset_trace.py`` builds the logic of an older commit and drives it with the
  present harness. Once the harness imported the package for the default preset wait, the
  generator stopped because the project root was not on the simulator's path. The generator now
  puts it there, and the harness drives ``preset_wait`` only where the logic has that input. Run
  from commit 21bd7fc it writes the committed trace unchanged. Its
  default commit 201359a still cannot be built this way, because the harness drives
  ``saff_dither_en``, which that logic lacks.

Band search on one multiplier
  Band search formed the span correction (a 24 by 24 by 17 bit product), the node ratios' offsets,
  steps and scales and the fine target as combinational products, and a trial synthesis with
  generic cells was still in ABC after 15 minutes on that module alone. They now run on one
  shared multiplier, two bits of the multiplier a cycle, in jobs of 9 to 21 steps. The square term
  runs during the first ratio step, and the three ratio steps and the fine target during the
  settle step, which ends on tick 120. The settle step lasts 121 cycles where it lasted 17
  (``SEARCH_SETTLE``), 104 cycles more a search. The cases that run a fixed
  number of cycles through a search were lengthened by 110 cycles. ``words_out_of_pattern_slow``
  had kept 570 cycles and never reached tracking until it was given 680 as well.

Register reads behind the sequential ratio mean
  Once the register block and the sequential ratio mean met, five of the nine register cases
  failed. RATIO reads the ratio mean, which now lags the ratios or the seeds by up to 20 cycles,
  so it read 0 straight after reset and the old value straight after a write, and a read-only
  check saw RATIO change between two reads. The case with a word beyond the bands still stood in
  band search after 550 cycles, because the settle step lasts 121 cycles. The cases now read
  RATIO 20 cycles after the seeds change, and the word beyond the bands runs 680 cycles, as the
  other cases through a search. The logic is unchanged.

Preset trace generator passed on a failed case
  ``tests/cases/make_preset_trace.py`` exited 0 when its cocotb case failed, so a logic that could
  not produce the trace looked like one that had. The trace case writes the file only at its end,
  so nothing was lost, but the failure went unseen. The generator now reads the results file and
  stops with an error when the case failed or left no results.

Reciprocals left combinational
  The reciprocals of the period and gain estimates take a Newton step every two cycles on one
  product of about 20 by 25 bits each, 2,361 and 2,414 cells on the slow library. With that
  product on a two-bit-a-cycle multiplier a step took 26 to 28 cycles. The period reciprocal then
  lagged the coarse trials of a band search, which last 10 cycles, and at slow and FCW 16 the
  search read coarse code 24 as too fast, kept band 18 and failed calibration
  (``cold_start_at_16_slow``). A long division exact to the floor was tried in its place (679
  and 697 cells at 4 quotient bits a cycle). At 4 bits a cycle, a division every 6 or 7 cycles, a
  preset start had the seed's reciprocal only from its twelfth edge, and the two pull-in cases,
  ``preset_within_a_third_of_a_code_settles``, ``phase_step_while_locked_slow`` and
  ``trials_above_8_ghz_fast`` failed. With the first division started on the second edge after
  reset and 8, 12 and 24 bits a cycle (a division every 3, 2 and 1 cycles),
  ``engage_without_a_frequency_step`` (fine code moved by exactly 1.0 at engage, the limit being
  under 1.0) and ``phase_step_while_locked_slow`` (peak error exactly 0.150 UI, the limit being
  above 0.15) failed with each, and test_twin's replays of the transistor runs engaged a cycle
  off the recorded states with 8 and 12 bits. The Newton form sits one or two lsbs below the
  exact reciprocal and follows a moving estimate within two cycles, and these cases and the
  recorded runs rest on its values. The reciprocals keep the Newton step, and a sequential form
  needs those runs recorded again.

  One multiplier for both reciprocals, taken on alternate cycles so that each takes a Newton step
  every four cycles, took the normaliser from 7,375 to 5,973 cells. For a steady estimate each
  reciprocal runs through the same values as before at half the rate, but after a preset start
  both settle later and the loop engaged at other edges. ``test_twin``'s typical and fast replays
  left acquisition 3 cycles early and 2 cycles late against the transistor runs,
  ``engage_without_a_frequency_step`` (in two modules) and ``engage_from_a_late_edge`` moved the
  fine code by exactly 1.0 at engage, ``phase_step_while_locked_slow`` peaked at 0.1497 UI, and
  the preset trace differed from its line 119. It is not kept. With the period's reciprocal at
  every cycle and only the gain's on alternate cycles (each on its own multiplier, as a probe of
  the function alone), the replays passed, but the three engage cases failed as before,
  ``saff_dither_seeds_low_at_16_fast`` ended with its gain estimate 7.53 % low against 7 %, and
  the preset trace differed from its line 121. A slower gain reciprocal alone fails the same
  marginal cases.

SAFF clock dither sizes in blocks
  The stage sizes were corrected on every word by the centred level times the phase step times
  the period estimate, three 37-bit products a cycle beside the period product. Each stage now
  sums the centred level times the phase step over a block of 32 words, and the three sums of a
  block are multiplied by the period on one shared multiplier, two bits of the period a cycle.
  The sizes move 9, 18 and 27 cycles after the block's last word, by the block's whole
  correlation floored once, and a block restarts whenever the dither stops tracking. At 2^-12 a
  word the sizes settle over thousands of words, so the lag of up to 59 cycles is small against
  it. The module went from 5,345 to 3,831 cells. In the normaliser's dither cases the sizes at the
  end stayed within 2.2 % of the plant's (the limit is 5 %):

  ========================== ======================== ========================
  Case                       Every word               Blocks of 32
  ========================== ======================== ========================
  slow at 20, seeds +40 %    -1.20, +0.75, +1.74 %    -1.33, +0.38, +2.17 %
  fast at 16, seeds -40 %    -0.06, -0.47, +0.93 %    +2.09, -0.35, +1.02 %
  ========================== ======================== ========================

  The gain estimates of the same cases ended 2.75 % and 5.06 % low, against 2.02 % and 5.81 %.

Mean of the node ratios
  ``ratio_est`` multiplied the sum of the three node ratios by 2^19 / 3 every cycle. The sum is
  now taken every 10 cycles and multiplied on a two-bit-a-cycle multiplier, so the mean lags the
  ratios by 10 to 20 cycles and reads zero for the first 20 cycles after reset. Only the status
  outputs read it. The search cases read it 20 cycles after tracking begins, and the preset trace
  (``tests/cases/preset_trace.txt``) was written again, differing only in that column.

Synthesis
---------

``scripts/synth.sh ostrel_ctrl hier`` reads ``rtl/files.f`` with read_slang and keeps the
hierarchy through Yosys's coarse steps, with Booth encoding on every multiplier but the clock
dither's. After the fine steps and the flip-flop mapping, ABC maps the modules off the loop's
path (band search, spill ratio, clock dither, normaliser with its reciprocals, lock detector,
sequencer and bank encoder) with an area script, and then the loop filter, the phase detector,
the TDC decoder and the top with its default script, onto the slow RVT Liberty (SIMPLE, AO, OA,
INVBUF and SEQ at SS). The area script runs two more rounds of AIG rewriting (dc2, balance,
resub, rewrite, refactor), &synch2 in place of &dch and 1,000 area-recovery rounds in &nf. The
``flat`` argument flattens the design after the off-path modules are mapped. The script prints
the cells, the area and the ABC time of every module, the total ABC time and the wall time, and
leaves the log and the statistics in ``build/synth``.

The run on the logic as committed with this note took 78 s with the hierarchy kept and 81 s
flattened (62 s of it in ABC), on one core:

==================== ======= ========== ========
Module               Cells   Area (um2) ABC (s)
==================== ======= ========== ========
loop_filter          7,753   782.9      14.3
band_search          5,078   599.5      3.0
spill_ratio          3,783   394.3      3.2
clock_dither         3,270   399.9      2.5
normalise            3,058   328.8      14.1
phase_detect         2,813   285.1      1.4
reciprocal (gain)    2,277   236.0      8.7
reciprocal (period)  2,134   226.0      11.0
tdc_decode           522     43.4       0.3
lock_detect          264     34.4       0.3
sequencer            168     21.7       0.2
ostrel_ctrl (top)    150     25.4       0.1
bank_encode          144     11.0       0.2
whole, hierarchical  31,414  3,388.4
whole, flattened     31,144  3,377.4    62.1
==================== ======= ========== ========

Of the 31,144 cells of the flattened run, 1,616 are flip-flops (DFFASRHQNx1) and 2,193
inverters. The library has no flip-flop with an enable or a true output, so a held bit costs a
flip-flop, an inverter and a multiplexer. The design does not meet 20,000 cells. The loop's own
path (loop filter, phase detector and TDC decoder) holds 11,088 cells, the off-path modules
20,176 against the 8,000 aimed at, before the register block was added.

With the register block in front of the loop logic (``ostrel_ctrl`` of ``regs`` and
``ostrel_core``) the same script took 122 s with the hierarchy kept and 117 s flattened (87 s in
ABC), with another test run sharing the machine. The register block is 749 cells, the whole
31,886 flattened and 32,084 with the hierarchy kept, against 20,000.

With the kept changes of the attempts below, ``scripts/synth.sh ostrel_ctrl hier`` and
``scripts/synth.sh ostrel_ctrl flat`` ran side by side, one core each:

==================== ======= ========== ========
Module               Cells   Area (um2) ABC (s)
==================== ======= ========== ========
loop_filter          7,608   777.6      26.7
band_search          4,722   528.6      3.5
spill_ratio          3,377   347.6      2.6
clock_dither         3,270   399.9      2.8
normalise            3,058   328.8      17.2
phase_detect         2,840   287.4      1.0
reciprocal (gain)    2,213   233.5      18.1
reciprocal (period)  2,117   223.9      13.2
regs                 749     95.6       0.2
tdc_decode           522     43.4       0.3
lock_detect          259     34.2       0.3
sequencer            171     22.0       0.2
ostrel_core (top)    150     25.4       0.1
bank_encode          141     10.6       0.2
whole, hierarchical  31,197  3,358.4    86.4
whole, flattened     30,999  3,349.1    95.4
==================== ======= ========== ========

The hierarchical run took 115 s and the flattened one 122 s. The flattened design is 887 cells
below the 31,886 of commit 3122c45 and still 10,999 above 20,000. Of its cells 1,613 are
flip-flops and 2,172 inverters. Within the whole design the
hand-off of the band search's ratios saved 103 cells in that module and cost 47 in the spill
ratio, against 273 and 3 with each module alone, so the per-module figures of the attempts
below are a guide only. Before the hand-off the same runs gave 31,253 and 31,055 cells.

Attempts at the off-path cells
  The module figures below come from each module synthesised alone and flattened, with the same
  libraries. Only those marked kept are in the script or the RTL.

  ===================================================== ============ ======== ======
  Attempt                                               Module       Before   After
  ===================================================== ============ ======== ======
  &nf -a (area-only mapping)                            band_search  5,540    5,540
  &nf -R 1000                                           band_search  5,540    5,351
  map -a in place of &nf                                band_search  5,540    6,858
  amap in place of &nf                                  band_search  5,540    5,584
  one more AIG round, &nf -R 1000                       band_search  5,540    5,225
  two more AIG rounds, &nf -R 1000                      band_search  5,540    5,141
  &deepsyn -T 5 before &dch                             band_search  5,540    5,265
  two more AIG rounds, &synch2, &nf -R 1000 (kept)      band_search  5,540    5,027
  the same (kept)                                       spill_ratio  4,495    3,756
  no Booth encoding (kept)                              clock_dither 3,531    3,333
  no Booth encoding                                     normalise    7,538    9,066
  share -aggressive and opt -full before the fine steps band_search  5,027    5,262
  word inverse as a constant table                      band_search  5,027    5,102
  centred level as twice the level less a shared 7      clock_dither 3,333    3,354
  one duty sum for tracking and learning (kept)         normalise    7,538    7,402
  travel and measurement negated once (kept)            spill_ratio  3,756    3,636
  Newton factor one bit narrower (19 bits)              reciprocal   2,249    2,290
  next ratios node by node, floors left out of both     spill_ratio  2,778    2,862
  seed from the leading one's index (kept)              reciprocal   2,249    2,164
  the same (kept)                                       normalise    7,456    7,375
  gain LMS sum in 26 bits with a carry in               normalise    7,375    7,371
  one node floored a cycle in turn (kept)               spill_ratio  3,636    3,435
  one change for spill back and window end (kept)       spill_ratio  3,435    3,282
  error registers shared, fine target held (kept)       band_search  5,027    4,961
  one multiplier for both reciprocals                   normalise    7,375    5,973
  ratios handed on as each scale job ends (kept)        band_search  4,961    4,688
  the same, floors held through a search (kept)         spill_ratio  3,282    3,279
  ===================================================== ============ ======== ======

  The normaliser's figures include its two reciprocals, and the reciprocal's are for the period's
  parameters. mfs2 after the mapping returned LUTs rather than library cells, so it cannot be used
  onto a Liberty. Flattening before the area mapping and selecting the off-path cells by their
  instance prefix gave 32,582 cells, because the cells that techmap creates lose the prefix and
  were mapped with the default script.

  Clock gating of the off-path modules (Yosys clockgate onto ICGx1, groups of 4 flip-flops or
  more) replaces the enable multiplexers with 42 ICGs and took the off-path modules from 20,176
  to 19,006 cells and the whole hierarchical design to 30,244. It is left out, because the ICGs
  enter the clock tree and the enable timing, which belong to the flow script.

  Each kept RTL change was checked against the commit before it with Yosys's equiv_make,
  equiv_simple and equiv_induct: every register and output of the module was proven equal. The
  twin is unchanged, because the logic's function is. On the RTL of this note the 11 cocotb
  modules of ``tests/test_logic.py`` passed, and the logic bench ran its 70 cases with no failure
  and no unknown output through reset.

  The last ten rows were measured on the logic of commit 3122c45 and after. The seed takes the
  leading one's index from a priority chain of 4 bits and shifts one mantissa by it, where each
  bit had a 24-bit multiplexer. The spill ratio floors one node a cycle in turn (``floor_node``),
  so a floor lands within three cycles of the change that sets it rather than on the same edge;
  the twin follows, and the unit cases of the ratios after reset and of search ratios under the
  floor wait for the node's turn. A spill and a window's end never fall on the same cycle, so the
  spill-back travel and the window's measurement share one change and one difference from the
  node's ratio. In the band search the low fine trial's error takes the register of the nearest
  trial below, the nearest trial above shares the last ratio error, and the fine target is read
  from the fine job's product, which the multiplier now holds until the next job starts. The band
  search no longer holds its three scaled ratios (72 flip-flops) until the end of the settle step:
  each node's ratio goes to the spill ratio (``ratio_load``, ``ratio_node``, ``ratio_value``) on
  the edge where its scale job ends, and ``load_ratio`` still clears what was learned. The spill
  ratio holds its floors while a search runs, because a node handed on early would otherwise be
  floored against the other nodes' old ratios and keep that floor. These
  were not checked with Yosys's equivalence commands. The seed and the spill measurement leave
  every register as it was and were checked by the lockstep cases alone; the floor and the band
  search change registers, and the twins follow them. On the kept RTL the lockstep and behaviour
  cases passed (229 in 395 s, two cores).

  What remains is arithmetic that runs every cycle: the reciprocals' 20 by 25 bit products
  (sequential forms are held back, see "Reciprocals left combinational"), the normaliser's duty
  times period and gain times code offset products, the clock dither's three level delays and
  correlations, the spill ratio's floors and window sums, and about 25 adders and comparators of
  28 bits in the band search. Reaching 8,000 cells would need these on shared sequential
  datapaths, which moves their results by cycles, and the twin and the recorded runs with them.

Loop delay
----------

The word-to-code path has half a reference cycle, from ckr's fall, when the word and the held
count are taken, to the next rise, when the codes change. That half cycle holds the decoder, the
phase detector's multiply by the period's reciprocal, the filter's two multiplies, the integral,
the spill and the sigma-delta, about 1.75 ns at FCW 16. Synthesised one at a time onto the slow
library (RVT, SS, 0.63 V, 100 C, ``abc -D 1000``) and timed with OpenSTA against an ideal 4 ns
clock, the phase detector took 4.1 ns and the filter 4.5 ns. The logic in the product still has
this path and two cycles of delay, with alpha 6029 in 2^-16 and rho 1426 in 2^-20. Two attempts
at four cycles, a timing study of three and an attempt at three are recorded below, none merged.

First attempt, four cycles (not merged)
  The path was split at the rise into three stages: the word stage (decode, dither delay and
  setpoint off, registered with the count and the guard flag), the phase stage (one multiply by
  the reciprocal and the phase arithmetic) and the filter (the error registered, one multiply per
  term). The codes changed on the third rise after the word was taken, four cycles of delay in
  L(z), with alpha 4981 and rho 1101 (0.076 and 1.05e-3). Three cycles would put the phase stage
  and the filter in one cycle, and they took 3.6 ns and 4.0 ns. Folding the reciprocal into the
  gains, which leaves one multiply, needs a phase detector that works in TDC steps rather than
  UI, and that was not built in this attempt. The tap-by-tap decoder mapped to a chain of about
  40 gates (4,220 ps from the word flop at slow), so a prefix-tree decoder with the same function
  replaced it. Timed by a script that synthesised the word and count flops, ``tdc_decode``,
  ``phase_detect`` and ``loop_filter`` onto the RVT SS libraries and ran OpenSTA with ckr falling
  1.75 ns before it rises, with no cell sized, the stages gave:

  ================================================ ================ ==========
  Stage, worst endpoint                            Arrival          Slack
  ================================================ ================ ==========
  word stage, fall to rise                         2,020 ps         -288.5 ps
  phase stage, rise to rise                        3,607 ps         +354.9 ps
  filter, rise to rise                             3,970 ps         -15.6 ps
  ================================================ ================ ==========

  The model bench at typical measured 5.16 to 5.18 MHz and at most 1.20 dB (fit delay 4 in every
  case), and the lock bench at typical held 0.90 steps with no count error, within 7.3 % of the
  model (72,842 steps). The attempt was not merged. Its word stage and filter miss at slow before
  sizing, it takes four cycles where three are the aim, and six cocotb cases failed with it: the
  twin's three replays of the recorded transistor lock runs (recorded at two cycles), two search
  cases in which a sample near the falling edge at the start of a trial reads its count one low,
  a search at slow whose gain seed ended 12.6 % off (10 % allowed), and a drifting ring at the
  bank's end that lost lock twice where once is expected. Merging it would also have needed the
  band search's trial windows moved a cycle inside the sequential band search. The attempt is
  kept on its own line of commits (84bf0dd to 3e08467).

  What it leaves for the next attempt: the alignment reads the word of the cycle before once the
  word stage is registered, so a preset start must place the ring's edge on the last cycle of the
  wait, and the lock bench must step the reference edge of that cycle. The normaliser's and the
  clock dither's inputs that pair with a phase step (the decoder's edges, the code offset, the
  dither and the dither levels) each need holding one more cycle. The band search's trials start
  a tick later.

Second attempt, four cycles (not merged)
  The second attempt, on the present logic, takes the first attempt's structure: the word stage registered at the
  rise, the phase stage with one multiply by the reciprocal, the filter with its registered
  error, the prefix-tree decoder, alpha 4981 and rho 1101 (as the package's defaults, which the
  register block's gain registers reset to), the twin and both model loops at the same delay,
  and its lessons. The alignment edge is placed on the last wait cycle, the lock bench steps
  the reference edge whose word the first acquisition cycle reads, the normaliser takes the
  decoder's edges a cycle later, the loop filter holds the code offset and the dither a cycle
  more, the clock dither correlates each phase step with the levels of its own word, and the
  band search's trials start a tick later (``FIRST_TICK``, 11 cycles a binary trial and 66 a
  long step).

  The word stage holds only the decoder, the choice of edge and of bias and the guard flag.
  The add of the bias and the count's correction moved into the phase stage, and the clock
  dither's delay is formed from the levels before the fall and registered on it, because as a
  product of the levels it would have started at the fall. ``scripts/loop_timing.sh``
  synthesises the word and count flops, ``tdc_decode``, ``phase_detect`` and ``loop_filter``
  with Yosys (``read_slang``, ``synth -flatten -booth``, ``abc -D 1000``) onto the RVT SS
  libraries, as ``scripts/synth.sh`` maps the loop's modules with Booth encoding, and times
  them with OpenSTA against a 4 ns clock with ckr falling 1.75 ns before it rises. No cell is
  sized.

  ========================================= ================================ ==========
  Stage, worst endpoint                     Arrival                          Slack
  ========================================= ================================ ==========
  word stage, fall to rise (bias register)  1,523.1 ps after the fall        +191.9 ps
  phase stage, rise to rise (error)         3,950.1 ps                       +26.2 ps
  filter, rise to rise (integral)           3,764.2 ps                       +180.3 ps
  ========================================= ================================ ==========

  With the reciprocal as the multiply's second operand the phase stage missed by 4.2 ps, so
  the reciprocal is written first. The phase stage's 26 ps are thin, and the flow's sizing is
  still to come.

  A preset start waits at least three cycles (``preset_wait`` below 2 acts as 2), with
  all but the last two cycles of the wait under bypass. Alignment reads the word of the wait's
  last cycle, so its count is still taken on a retimed edge. The lock bench sets ``preset_wait``
  to 2, and tracking still reads reference edge 5 first.

  Two of the first attempt's search failures were traced in the logic. A ring whose falling
  edge lands near the reference on every other cycle gives no clear pair in a whole trial, so
  the next trial's first samples, still at the old codes, had no rate to predict a count read
  one low near the edge, and the sum that starts on them was a cycle off. The band search now
  took a trial's mean rate as the rate at the trial's end when that cycle gave no clear pair.
  In a long step a ring near 32 cycles a reference lost a whole wrap when a count misread by
  one pushed an increment past 32, so each increment of a long step was taken nearest the
  word. ``count_of_a_low_dco_in_search_fast`` and ``trials_above_8_ghz_fast`` pass with both.

  Eleven cocotb cases and one model test failed at four cycles, for these causes:

  * The twin's three replays of the recorded transistor lock runs
    (``tests/cases/twin_stimulus.json``) were recorded at two cycles of delay and must be
    recorded again from lock runs at four.
  * ``cold_start_at_16_fast`` (front and search), ``controller_in_a_search_fast``,
    ``saff_dither_seeds_high_at_20_fast`` and ``saff_dither_seeds_low_at_16_fast``. A search
    takes a cycle more a trial and a long step, about 15 cycles in all, so lock or tracking
    comes after the case's window of 670 (or 600) cycles. With windows of 700 and 640 cycles,
    run from a copy of the cases, every one of them passed. The cases keep their windows.
  * ``retimer_early_in_search_at_20_slow``. With the retimer three steps early a sample outside
    the near-edge guard reads its count one low, and a clear pair across it sets a rate one
    cycle low, after which the near samples are predicted further off (a corrected phase three
    cycles low at the end of the low fine step). The fine target is then about 1.3 codes off,
    acquisition holds -0.2 UI for its 64 cycles and lock comes late. The two-cycle logic shows
    the same misread of a clear sample, on a pair that did not set the rate.
  * ``saturated_bank_starts_a_search_slow``. Lock drops 32 cycles before the search starts,
    against at most 30. The lock detector reads the phase stage's error, a cycle ahead of the
    filter's error register, and the loop acts two cycles later than the two-cycle logic did.
    The cause was not traced further.
  * ``bank_end_starts_a_search_fast``. The drifting ring loses lock twice before the search,
    against once.
  * The model test of a stepped start (``tests/test_model_loop.py``) expected the stepped and
    the plain start to run alike. The filter now acts in the first acquisition cycle on the
    alignment word's error, which saw the start less the step, so the stepped start is
    corrected less from its fourth edge.

  The model bench at typical (``signoff sim signoff/ostrel.toml model --corner typical``, about
  15 minutes a run on one core) measured a bandwidth of 5.15 to 5.18 MHz and a peaking of at
  most 1.20 dB over FCW 16 and 20 at 0 and 100 C, with a fit delay of 4 in every case and a
  phase margin of 64.3 degrees. With doubled wire loads the rows read 5.21 MHz and 1.18 dB. The
  ramp's phase error was 17.4 ps, the jitter 2.17 ps and the cold start 2.66 us. The wake row
  gave no value, as standby and wake are not built.

  The lock bench at typical (``signoff sim signoff/ostrel.toml lock --corner typical``, one
  ngspice thread) held lock with a held error of 0.91 steps (0.67 in the model from the same
  start) and no count error, from a start of 71.5 ps after a reference step of 63.4 ps. The
  model agreed within 7.2 %. The run took 69,354 steps and 3,452 s of ngspice, 49.8 ms a step,
  and 3,838 s in all. The slow and fast lock runs (``signoff sim -j 2 signoff/ostrel.toml lock
  --corner slow,fast`` on the attempt's commit 328a667, one ngspice thread each, beside other
  runs) held lock as well:

  ======= ============ ============ =========== ========= ======= ==========
  Corner  Start (ps)   Held (steps) Model       Agreement Steps   Loop deck
                                    (steps)     (%)               (s)
  ======= ============ ============ =========== ========= ======= ==========
  slow    60.69        0.720        0.656       12.2      66,968  2,560
  fast    70.02        1.113        0.825       5.0       72,683  3,341
  ======= ============ ============ =========== ========= ======= ==========

  Neither run had a count error.

  The attempt was not merged, because the logic bench (``signoff sim signoff/ostrel.toml logic``
  on the attempt merged with the model bench's cuts and the off-path cells, one core) failed 16
  of its 70 cases, against none on the two-cycle logic, so the logic_failures row would have
  failed. On Icarus and Verilator: ``cold_start_at_16_fast``, ``retimer_skew_in_search_slow``,
  ``node_seeds_fast``, ``ratio_seeds_of_a_cold_start_at_16_fast`` and
  ``saturated_bank_starts_a_search_slow``; on Verilator alone the six SAFF clock dither seed
  cases ``saff_dither_seeds_high_at_16_slow``, ``low_at_16_slow``, ``high_at_16_fast``,
  ``low_at_16_fast``, ``high_at_20_fast`` and ``low_at_20_fast``. Before that run the bench's
  Verilator build stopped on UNOPTFLAT, because the prefix tree's counts were one array whose
  depths feed each other. Each depth is now a signal of its own in a generate block, with the
  same function. The attempt is kept on its own line of commits (0e071f4 to ab52e7b), and the
  cocotb cases above, the logic bench's 16 and the recorded replays are what it leaves to fix.
  Merged with the off-path cells the logic was 31,882 cells flattened (32,147 with the hierarchy
  kept), 883 more than without it: the decoder's prefix tree (522 to 1,358 cells) and the held
  registers of the path.

Three cycles, timing study (not merged)
  The four-cycle stages leave two multiplies in series between the registered word and the codes.
  The study was built on the first attempt's line of commits and is kept on its own (560fd63 to
  c053ff2). Its RTL gives the filter the error in TDC steps, so one multiply per term remains and the
  codes change on the second rise after the word is taken. With the reference phase a whole
  number of UI, the error in steps is the integer part m times the period P less the offset (the
  steps since the DCO's rising edge less the dither delay and the setpoint). The integer part is
  the one that the UI phase detector resolved for the word before, moved by one where the offset
  changed by half a period or more since the last word with an edge (up at a change of P/2 or
  more, down below -P/2). In alignment m comes from the offset alone. The gains per step are the
  gains per UI times the period's reciprocal, formed on a second multiplier that alternates between
  the two terms a cycle after the first. The gains are still the four-cycle values, alpha 4981 and
  rho 1101.

  The path to the codes, as built last, takes these steps in the cycle after the word stage:

  * the offset is formed from the edge's tap and its registered sum, and compared with the
    thresholds held from the last word;
  * the products of m - 1, m and m + 1 with the gain per period are formed from the registered m
    while the offset's product is taken;
  * the fine code is summed for each of the three integers (held integral and residual, integer
    part's product, less the offset's product) and clamped, and the comparison picks one at the
    end;
  * the integral takes its step from registered products a cycle later, and the fine code takes
    the registered integral, so a word's integral term reaches the codes two cycles after its
    proportional term.

  The UI phase detector is unchanged and still feeds the phase step, the settled and slip flags,
  the count phase and the lock detector in the cycle after the word stage. The following are
  simplified, because they lie off the timed path:

  * a count that disagrees with the tracked integer part in acquisition, and the search's
    corrected phase, reach the filter's integer part one word later, through the UI phase
    detector;
  * the filter's sum is not used in alignment, so its integer part there is not aligned;
  * a word without an edge repeats the filter's products of the word before;
  * the gear's doubling of the proportional term takes effect a cycle later, and the engage
    cycle adds the normal proportional term of the word before;
  * m is clamped to 8 UI either way, and the offset must move by less than 1.5 periods between
    words.

  On that line, ``tests/test_logic_step_path.py`` runs the phase detector and the filter on Icarus through 22
  tracking words at 25 steps a period, wrapping the offset both ways and with one word without an
  edge. The error in steps times the reciprocal is within 2^-15 UI of the UI error on every word,
  and the filter's proportional term equals the error in steps times its gain exactly. Reversing
  the step that moves m, or the sign of the period in the product one below m, made it fail (tried
  by hand and not kept).

  The cocotb cases of the whole controller, the twin and the preset trace there still describe
  four cycles of delay and were not changed. On the three-cycle RTL 44 of their cases in six
  modules fail, three of them listed before, and that line lists them as misses.
  ``test_closed_loop``, ``test_reset`` and ``test_lockstep_normaliser`` pass, and ``test_twin``
  and ``test_lockstep_search`` fail only in their cases listed before.

  Its ``scripts/loop_timing.sh`` reports the word stage from the fall, the path from the rise to
  the code and integral flops, and every path from the rise. Each variant below was timed with it
  on one core (``taskset -c 7 scripts/loop_timing.sh build/FOLDER``), in 29 to 52 s a run. The
  word stage's arrival is counted from the fall, the others from the rise, and every slack is at
  the slow corner before sizing. The word stage and fine code cells give the arrival above the
  slack, and the last column gives the worst slack of any path from the rise above its endpoint.

  ======== ================================================== ============ ============= ==============
  Commit   Change                                             Word stage   Fine code     Worst from rise
  ======== ================================================== ============ ============= ==============
  560fd63  error in steps from m x P held a cycle ahead,      2,162 ps     4,611 ps      -1,634.2 ps
           then a multiply; integral updated from it          -455.2 ps    -651.6 ps     (integral)
  2284142  integral step and engage term from registered      2,161 ps     4,637 ps      -687.4 ps
           products                                           -453.1 ps    -687.4 ps     (fine code)
  cac75cc  products of m's three values a cycle ahead, less   2,014 ps     5,150 ps      -2,791.8 ps
           the offset's product                               -305.8 ps    -1,201.8 ps   (m's products)
  46417b8  fine code summed for each integer, picked at the   2,037 ps     5,564 ps      -1,618.9 ps
           end                                                -302.9 ps    -1,618.9 ps   (fine code)
  78ebe54  gear doubling registered, alignment select         2,094 ps     5,062 ps      -1,099.9 ps
           dropped                                            -387.9 ps    -1,099.9 ps   (fine code)
  06e775d  integral's integer part picked a cycle later       2,110 ps     4,714 ps      -2,218.2 ps
                                                              -402.6 ps    -748.7 ps     (m's products)
  fc75454  m registered, its products formed in the cycle     2,124 ps     3,294 ps      +269.6 ps
                                                              -417.1 ps    +679.1 ps     (UI phase)
  09c1999  word stage holds the tap and its sum apart         1,600 ps     3,170 ps      +101.2 ps
                                                              +102.9 ps    +775.8 ps     (integral's m)
  ======== ================================================== ============ ============= ==============

  Without sizing, the unbuffered fanout set most of the results. In cac75cc to 06e775d the word's
  valid flag, the wrap flags, the gear and m each drove wide selects or multipliers on their own,
  and single minimum cells drove 100 to 200 loads for 0.6 to 1.9 ns each. Those variants were slower than the
  plain error in steps although they had fewer adders in series. The variants that won moved
  every wide select onto registers or after the adders. The word stage itself did not change from
  560fd63 to fc75454, yet its slack ranged from -302.9 to -455.2 ps (and -288.5 ps in the
  four-cycle run), because ABC maps the whole path at once. Differences of about 150 ps between
  variants are therefore within the flow's scatter. Narrower error and gain words were not tried
  as variants of their own. The gains per step are 21 and 24 bits and the offset 19 bits.

  On commit 09c1999, and again on 100af75 (comments only), every path meets at the slow corner
  before sizing. The codes and the integral are reached at 3,191 ps from the rise, +772.1 ps of slack, and the fine code at 3,170 ps
  (+775.8 ps). The word stage takes 1,600 ps from the fall (+102.9 ps), and the worst path from
  the rise is the integral's held product of m (+101.2 ps). The path can therefore be timed in
  three cycles on this library without sizing. The word stage's margin is smaller than the scatter
  seen between syntheses, and the figures assume an ideal clock, no wire load and every slow input
  taken at the rise. The flow's setup slack at slow decides, and the closed loop at the
  three-cycle gains has not been run.
  Four cycles are therefore not the fallback that the plan allows, and three cycles with alpha
  0.082 and rho 1.2e-3 are to be built, with the twin, the cases and the model at that delay.

Third attempt, three cycles on the four-cycle port (not merged)
  The study's path was brought onto the second attempt's logic (5eaef6a to ef1cdab), with alpha
  5374 and rho 1258 (0.082 and 1.2e-3), and the twin, the sampled loop equations and the model
  loop follow it. The integral's term reaches the codes two cycles after the proportional term,
  and the loop equations carry that lag. In acquisition the integer part of the error in steps
  follows the count, as the UI error does, and the gear's doubling follows the state of the next
  word. The gains per step were widened to 24 and 28 bits, because at 21 bits the proportional
  gain saturated below about 0.0017 UI a code at 25 steps a period. The cocotb modules pass apart
  from listed misses, among them the twin's replays and five search cases at fast whose search
  ends after the case's window, as on the four-cycle logic. The model bench at typical measured
  4.83 MHz and 1.18 dB (4.80 MHz and 1.18 dB with doubled wire loads), a fit delay of 3 in every
  case. At slow before sizing the word stage has +83.7 ps, the fine code +232.2 ps and the
  integral +800.8 ps, but the register of the picked integer part's product with the integral's
  gain misses by 542.2 ps. The lock bench and the logic bench were not run on it.

Logic bench around the loop model
---------------------------------

The cocotb cases of the slow and fast corners close the loop around a plant (``tests/logic/plant.py``)
that is the loop model's DCO, TDC, SAFF clock dither, retimer and counter, stepped one reference
edge at a time. It is built from the model fits that the sign-off run recorded for the corner
(``tests/cases/model_fits.json``) at the corner's temperature (100 C slow, 0 C fast). The DCO
period comes from ``logic_period`` for the integer codes that the logic sets, with the fitted duty
ratio. The word is ``TdcFit.word`` with the SAFF clock late by the levels on ``saff_dither``, each
stage spanning its size in mean TDC steps as ``Model.clock_levels`` gives it. The held count
follows the retimer: it takes the rising edges of ckv_c before the first fall after the retimer's
decision, which is the undithered SAFF clock edge plus the decision that the tdc bench measured
(``tests/cases/retimer_decisions.json``, -16.3 ps at slow and -7.6 ps at fast), so it does not
move with the dither levels. A fall reaches the first SAFF's decision ``fall[0]`` after the
ring's edge (1.7 TDC steps at slow and fast), so the retimer and the first SAFF see the same side
of a ring edge unless it falls within a step or so of either, where the search's near-edge guard
takes over. The loop model counts at the decision that the model bench measures (Retimer
decision in the model bench).

A case that needs a ring the fits do not give takes a named perturbation of the plant:
``rate_offset`` (cycles a reference added to every code, for a drifting ring), ``ceiling`` (a rate
the ring cannot pass), ``duty``, ``node_scale`` (a factor on each ring node's medium unit) and
``misread`` (one count one high). The linear ring of
``harness.py`` stays for the unit cases. The cases below gave other results on the plant than on
that ring, whose period was exact, whose mid-scale codes ran at 4.5 GHz for every word and whose
retimer decided with the first SAFF. Every other case kept its checks, with the truths (fine
gain, node ratios, span) now read from the plant at the codes the logic chose.

.. list-table::
   :header-rows: 1

   * - Case
     - Harness ring
     - Plant
     - Cause and change
   * - ``count_of_a_low_dco_in_search_slow``, ``_fast``
     - every trial's step error within 0.027 cycles a reference of the rate
     - first trial (coarse 16) 0.056 off at slow and 0.24 off at fast, every later trial within
       0.009
     - The mid-scale codes run at 9.4 cycles a reference at slow and 23.1 at fast, so the period
       estimate is still far from its seed (the word's period) on the first trial. At fast the
       duty ratio of 0.4 also puts a fall 0.7 steps before the reference outside the near-edge
       guard, which takes its place from the unlearned duty of 0.5, and the count reads one
       high. With the retimer at its measured decision the fast error is within 0.03 and the slow
       one 0.056 (0.5 % of the trial's error), so the first trial is held to 1 % of its error and
       every later trial to 0.03 cycles.
   * - ``trials_above_8_ghz_in_search_fast``
     - word 20, with a coarse step of 3.5 cycles a reference, tried 46 and 32 cycles
     - at word 20 no trial passes 23.1 cycles, because the bands lie 0.3 to 0.9 cycles apart
     - At mid-scale medium the fast ring passes 32 cycles only in bands 30 and 31, so the case
       runs at word 31. Its search tries four codes at 32.1 to 36.5 cycles, each read fast,
       and locks.
   * - ``ratio_seed_at_the_top_of_the_range_slow``
     - band 18 at mid-scale 0.1 cycles slow of word 20, its 16-code trial past the ring's 5.56 GHz
     - band 31 chosen for every word above 14.2 cycles (3.55 GHz), no trial past the top
     - At slow every band at mid-scale medium runs below 14.2 cycles, so the search takes band
       31 and finds word 20 at medium 57. The case runs at word 16 with a ceiling of 17 cycles
       (4.25 GHz), so that trial 48 (17.5 cycles) lies past it while the chosen code 42 and the
       ratio trials lie below.
   * - ``saturated_bank_starts_a_search_slow``
     - the ring slowed until the banks gave out at the top, and the new search found a faster
       band
     - at word 20 the banks give out at (31, 63, 32) and no faster band exists, so the new search
       never locks
     - The ring now speeds up from word 16 until the banks give out at the bottom of band 31
       (31, 0, 0), and the new search must find a slower band. It locks in band 20.
   * - ``ratio_seed_*_spilling_up_slow``
     - word 20 from the centre codes, 8 spills up
     - word 20 lies at medium 57, 6 codes below the top
     - The two slow cases start at word 16 in band 31 (medium 42). The spill count now starts
       once tracking, because the preset codes replace the reset codes in one step. Every node
       ends within 0.33 % of its ratio, against 0.05 % on the ring.
   * - ``node_seeds_slow``, ``_fast``
     - node shares set by the case (1.03, 1.02, 0.95)
     - the fits' own node units, node b the largest (14.58 against 13.79 and 13.56 at slow)
     - A single ratio now has to miss the largest or the smallest node by more than 3 %. Each
       node's step lies within 1.02 % of its unit.

The preset cases run on the plant too: a new word after a preset at fast, a preset 3 % off at
slow (``rate_offset``), a ratio seeded at zero (at word 16 in band 31 at slow, because word 20
lies 6 medium codes below the top of its band), a falling medium unit (``node_scale`` of -0.25 on
node b) and the duty seed at fast. The normaliser cases learned the gain within 0.7 to 6.0 % low
(1.8 to 6.4 % on the ring) and each clock dither stage within 3.7 %. With the 64-cycle seed trials
the bench ran 68 cases in 149 s with one job.

DCO
---

Fine and medium steps larger than planned
  The ring drifts about 10 % from 0 to 100 C at twice the minimum length, and that drift must be
  tracked at the fast corner and 4 GHz. The medium range is therefore about 1.3 GHz there, so a
  medium unit is about 50 MHz and a fine unit about 3.5 MHz at 5 GHz typical, against the planned
  18 and 1.5 MHz. The fine range is kept at two medium units or more so the integral can spill. The
  model's jitter budget must carry the larger fine quantisation. Minimum length would cut the drift
  to about 7 % at a flicker cost.

Slow frequency tail after a code change
  An off unit's floating middle net is clamped near ground by its switch and settles over about
  ten periods, which left a 0.25 % frequency error from a zero start. The dco bench starts each
  middle net at its clamped value.

Leakage on the floating nets
  lvt switches leaked enough at fast and hot to turn an off unit partly on. The unit switches are
  rvt.

Time steps and operating point
  A maximum step of 5 ps or more stalled on the delay line's fast edges, so the dco bench caps the
  step at 3.5 ps (a 35th of the fastest period at the fast corner) and retries a stalled deck once
  at half the step. Nets driven only by gates also stalled until every net between blocks carried
  {cwire}. The operating point fails on the floating unit nets and the counter's dynamic nodes, so
  the stopped state comes from a 0.6 ns transient with en low.

Counter and retimer
-------------------

Operating point with a static clock
  TSPC nodes float while the clock is static and the operating point failed at typical and fast.
  A clocked keeper holds each flop's qb from q while the clock is low, and benches that include
  the counter use ``rshunt=1e9``.

Singular matrix on a rail
  An ``.ic`` exactly at a rail leaves a device with zero drain voltage and the matrix went
  singular at its internal node. Benches set ``.ic`` levels at 10 and 90 % of the supply.

Hold boundary moved with history
  The hold register's earlier content moved its hold boundary by 5.5 ps, because a slave that
  switches during capture disturbs the master. Each sweep run starts from the complement of the
  wanted count, the worst case.

Retimer decision close behind the lock phase at 5 GHz
  In lock the reference edge meets the ckv_b rising edge's arrival at tap 4, 34 to 53 ps after the
  rise, and the ckv_c fall that captures it comes half a period after the rise. With fref_b taken
  behind the SAFF clock dither, as fref_tdc is, the retimer decided 5 to 11 ps after the SAFF
  clock edge. At FCW 20 that left 37.4 ps between the lock phase and the decision at slow and
  100 C, and 17.2 ps with doubled wire load, against the 40 ps of review finding R6. The dither
  made it worse. While tracking, the logic subtracts the levels and holds the ring on the level-0
  edge, but fref_b followed the dithered edge. With every stage at level 7 the tdc bench read
  10.8 ps at FCW 20 and 35.8 ps at FCW 16 (slow, 100 C), and with doubled wire load the capture
  moved to the next fall.

  The retimer branch of the reference buffer now takes frefi, ahead of the dither, so fref_b no
  longer moves with the levels. The same ckv_c fall captures in lock, so ckr and the held count
  keep their edges there, and the counter bench's capture margin (R7) stands. A delay deck of the
  reference buffer and the dither put the bare nand and driver on frefi 42 to 77 ps ahead of
  fref_tdc.

  A minimum inverter pair behind the nand first centred the window (``signoff sim`` of the tdc
  bench on commits 62fe02a to 0e9d9bf): 96.9 ps or more at FCW 20 at every corner and at 0 and
  100 C, 92.5 ps with doubled wire load. But the retimer then decided 31 to 54 ps, about 5 TDC
  steps, ahead of the level-0 SAFF clock edge, while SAFF 0 reads the ring 1.75 steps back along
  the line. A ring fall between the two was caught by the retimer, so the held count read one
  lower than the phase detector's count relation (the count less one when the word shows the
  ring low) takes it, beyond the band search's edge guard of 4 steps. On the logic bench's plant
  a retimer 6 steps ahead stopped a slow search from locking. Two stacked one-fin inverters, each
  loaded by a two-fin gate, replace the pair, so that the decision sits 1.0 to 1.8 steps ahead
  (-16.3 ps at slow and 100 C, -7.6 ps at fast and 0 C, -11.2 ps at typical and 100 C), where
  SAFF 0 reads the ring. Chains of six and eight minimum inverters behind the pair gave the same
  delay but failed the operating point of the tdc decks at fast and 0 C (the six converged only with
  node hints on the chain, the eight not even then), so the two stacked stages were taken. The tdc bench on commit 46469d1 gave these margins, each the smaller of the late
  and early margins at levels 0 and 7, with doubled wire load in brackets (saff_dither.rst,
  "Retimer reference"). The figures before are those of the sign-off run on commit 553f436 at
  level 0 and of the level-7 bench on commit 22a7a36.

  ======= ===== ======================== ========================
  Corner  Temp  Before, levels 0 and 7   After, levels 0 and 7
          (C)   (ps)                     (ps)
  ======= ===== ======================== ========================
  typical 100   48.6                     67.9, 67.8 (60.1, 60.3)
  slow    100   37.4, 10.8 (17.2, 6.0)   63.5, 63.5 (54.4, 54.5)
  fast    0     61.8                     73.5, 73.6 (68.3, 68.2)
  ======= ===== ======================== ========================

  With doubled wire load at level 7 the old branch's capture moved to the next fall, and 6.0 ps
  is its margin on the early side. FCW 16 keeps 25 ps more. The startup bench at typical and slow
  still gave 2 ckr edges in reset, 1 retimed edge and no glitch from every power-up state. The
  logic bench's plant takes the measured decision (``tests/cases/retimer_decisions.json``), and
  the loop model the decision that the model bench measures (Retimer decision in the model bench).

Model count at the retimer's decision
  The model bench measured the retimer's decision with one retimer run at FCW 20 (-6.7 ps at fast
  with doubled wire load) and the model counted the ring there. Its fit then took 510 s in place
  of about 190 s, and from a cold start at FCW 20 the ratio seed came out 28.6 % high and the ramp
  lost lock once and peaked at 62.8 ps, because the model's band search has no edge guard: a ring
  fall between the decision and the instant that SAFF 0 reads made the count one off, which the
  logic's guard would have caught. A guard in the model like the logic's (the integer part
  nearest the last clear rate near an edge) still left node a 5 % off at slow and 12 % at fast in
  ``test_cold_start_seeds_the_ratio_of_each_node`` with decisions of 0 and -16 ps, because the
  logic's rule for when a rate may predict was not copied exactly. The model then counted where
  SAFF 0 reads the ring, within 0.8 of a TDC step of the built decision. Since the model's
  controller became the logic's own, edge guard included, the model counts at the measured
  decision again (Retimer decision in the model bench).

Closed loop on transistors
--------------------------

No operating point for the whole loop
  The operating point of the closed-loop deck failed (timestep too small). The deck starts with
  ``uic`` from zero node voltages with the logic held in reset, which parks the ring.

Run time
  ngspice's default maximum step for ``.tran 1p`` is 1 ps, which bound every step. With a 2 ps
  maximum a 24 ns slice of the whole deck at typical took 12,363 steps and 321 s of processor time
  (26 ms a step for about 1,300 devices). The whole run of 209 ns took 109,769 steps and 3,816 s.
  The step stays at its maximum throughout, because an edge is always in flight in the delay line.

First tracking edge
  The logic began tracking one reference edge later on transistors than in the behavioural loop,
  so a reference phase step planned for a fixed edge landed one cycle early. The lock bench now
  stops when the logic enters its alignment state, waits until the reference is low, reads the
  start-up phase and steps the reference phase there.

Setpoint of the delay line
  The first closed-loop run at typical (with an earlier SAFF, before its decision delay was
  fixed) measured the error against the edge's arrival at tap 4 plus half a step. It pulled a
  75 ps start error through zero in 14 cycles and then held 11 to 18 ps late, so that measure put
  it outside two steps although the loop was steady. A second, short run with the present SAFF
  read position 4 for delays of 32 to 37 ps from the DCO edge, while the edge reaches tap 4 about
  42 ps after it. The decoded bin is the setpoint that the logic holds, so the lock bench now
  takes the setpoint as the middle of bin 4 from the decoded words of its own run: every sample
  within three bins of the setpoint, moved by its distance in steps, and averaged. The cause of
  the offset between the decoded bin and the tap arrival was not isolated.

Held offset after pull-in
  In the sign-off run on commit 7d46456 the whole transistor loop pulled a 74 ps start error
  through zero in nine reference cycles at typical and then held 16 to 24 ps late of the decoded
  setpoint (3.2 steps at the peak), and at slow up to 50 ps late (5.0 steps). The sampled PI loop
  alone, with 0.95 of the design gain and a preset 0.9 MHz off, reproduces the typical run within
  2.8 ps rms over all 45 cycles, so the cause was in the loop and not in the circuits. Two things
  made the tail. The type II wide gear stored the pull-in's error area in the integral, which the
  normal gains unwind through their slow pole (about 54 cycles). The preset was also a whole fine
  code, up to 3.5 MHz from 5 GHz, which holds about 9 ps of error for each MHz until the integral
  catches up, and a rounded fine code leaves a dead band of half a code (7.6 ps in the wide gear).
  The loop now pulls in as type I at twice alpha with the integral held, and engages the integral
  once the error has stayed within two TDC steps for 8 cycles, moving the normal proportional term
  into the integral so that the frequency does not step. The preset loads a fractional integral
  from the corner's own measurement of the two fine codes around 5 GHz, and a first-order
  sigma-delta carries the fine code's fraction to the DCO. The cocotb closed loop and the
  behavioural loop through d_cosim settle from the same kind of start within two steps in 6 to 8
  cycles and hold there. In the sign-off run on commit 24ec15b the transistor loop pulled a 59 ps
  start error within two steps in 5 cycles at typical and slow and then held 1.26 steps at
  typical.

Drift after the engage at slow
  In the same run at slow the error crossed zero at cycle 8 and then drifted by about 0.9 ps a
  cycle, to 22 ps (2.21 steps of 10 ps) by cycle 29. That is a frequency error of about 1 MHz, or
  0.18 fine codes of 6.3 MHz, left after the engage. The normal integral moves 0.005 codes a cycle
  at a one-step error there, so it needs about 30 cycles to remove it. The preset's fraction is
  measured on the dco bench's fixture, whose loads differ from those of the closed loop, and the
  TDC reads the type I loop's static error only to the nearest step when the proportional term
  moves into the integral. With the start codes measured at the loop's own step over 32 periods
  (Start codes measured at another step than the loop) the slow run held 1.53 steps over the
  last 25 of 32 cycles and 0.58 over the last 25 of 35.

Lock run past its time limit
  On a slower machine the 45-cycle lock runs passed the bench's 100-minute limit at every corner,
  and the power bench passed its 30 minutes, because each spent 8 minutes measuring every DCO band
  before its own deck. Both benches now find the codes around 5 GHz by a binary search of the
  coarse code, then the medium code and the two fine codes that straddle the target by secant
  steps in period (10 to 12 runs of three periods). The lock run is the type I pull-in plus the 25
  held cycles (34 tracked cycles), and the power bench averages over 4 reference cycles.

Start-code search at the slow corner
  The first search estimated the medium code linearly in frequency from two codes at mid-scale.
  At slow and 100 C, 5 GHz lies near the top of band 0 (medium code 6), where a medium unit is
  worth twice its mid-scale step, so the estimate clamped at 0 and no pair of fine codes bracketed
  the target. The period is linear in the connected capacitance, so every estimate is now made in
  period, with secant steps. Its coarse runs are sized for 1.4 GHz, because the binary search
  visits bands far below the target (2.3 GHz at mid-scale of band 15 at slow).

Maximum time step of 3 ps
  A 3 ps maximum step was tried to cut the lock run by a quarter. The typical lock deck then
  aborted (timestep too small) at the reference phase step, 29 ns into the run. The tdc bench's
  sweep at typical (``scripts/compare_step.py``) gave 6 of 34 words that differ by one tap at 3 ps
  against 2 ps, all in the second or third transition 13 or more taps down the line, and tap edge
  times that differ by up to 0.22 steps. At 2.5 ps no word differed and the edge times agreed
  within 0.104 steps.

Lock run at 2 ps past its time limit
  With the 2 ps step the 34-cycle lock run at typical had not finished when the bench's 100-minute
  time-out stopped it, with seven other simulations sharing the machine (61 ms a step, against 41
  ms in the first loop's runs). The lock deck therefore takes a 2.5 ps step, whose tdc sweep agrees
  with 2 ps as above, runs 32 tracked cycles (a pull-in of 7 cycles and the 25 held) and stops half
  a cycle after the last. The lock transient at 2.5 ps was not compared with one at 2 ps, because
  no 2 ps run of this loop finished. In the sign-off run on commit 24ec15b the 2.5 ps runs took
  66,826 to 72,450 steps at 84 to 95 ms a step, 93 to 115 minutes of processor time, and the whole
  of CI 137 minutes. The lock bench now stops 1.5 ns after the last judged edge, and the saved
  waveforms of that run cut there give the same verdicts (typical 1.26 steps, slow 2.22, fast
  1.65). Thirty tracked cycles would have put two cycles of the fast corner's pull-in into the held
  window (3.12 steps), so the run keeps 32. The benches take their start codes from
  ``ostrel/start_codes.json`` (written by ``scripts/start_codes.py``) and measure only the medium
  step and the two fine codes there, which gave the same frequencies to the last digit as the
  search at typical and slow. The lock bench then raised its own priority and ``.ci/run`` started
  every run of the sign-off at once, so that the lock runs, which set CI's time, had their cores
  from the start, until the sign-off was given one core a run (Sign-off on its machine). The
  bench's time-out is 200 minutes.

Pull-in faster than the model
  In the sign-off lock run at typical the loop pulled a 59 ps start error in by about 0.65 a cycle
  and then held near +8 ps, while the model pulled in by the design's 0.76 and its trajectory
  differed by 57 % rms. The TDC words recorded in that run, replayed into the logic in cocotb, give
  the codes that the transistor loop applied, and the advance of the recorded DCO edges against
  those codes gives the ring's response inside the loop. Its fine step there was 3.42 MHz at
  typical, 5.4 to 5.6 MHz at slow and 2.02 MHz at fast, against the 3.00, 6.32 and 1.80 MHz that
  the lock bench measured on the two fine codes around 5 GHz and loaded as the gain seed. A fit of
  e(k+1) = e(k) - K e(k-1) + c to the first 14 errors at typical gives K = 0.216, which is 1.17
  times the design's 0.184, and a drift c of 1.8 ps a cycle. The drift is a frequency error of
  2.2 MHz, because the ring in the loop reached 5 GHz at fine code 13.69 and not at the preset
  14.34. A type I loop holds c/K, here 8 ps, against such a drift, and that is the +8 ps after the
  pull-in. The larger gain and the drift toward the setpoint together gave the factor of 0.65.

  The dco bench's fixture, held at the same codes for 40 periods, gave fine steps of 3.47, 3.41
  and 3.47 MHz between connected codes 16 and 19, where the three-period windows that the lock
  bench uses gave 3.42, 3.00 and 3.00 MHz. In those runs successive periods alternate by up to
  0.2 ps under a slow beat, and an odd window does not cancel the alternation. The three-period
  frequency of one code ranged over 1.5 MHz with the window's first edge, which is half a fine
  step. A reference cycle holds 20 periods, so the loop averages the alternation out. The lock
  bench should therefore measure the two fine codes over an even number of periods, best a whole
  counter cycle of 32. The source of the alternation was not isolated. The fixture put 5 GHz at
  fine code 14.31 with either window, so the 2.2 MHz offset lies between the fixture and the
  closed loop. It was 3.6 MHz at slow and 0.4 MHz the other way at fast, and it is not fixed yet
  (see the drift after the engage at slow).

  The bench measures its start against the edge's arrival at tap 4, which lies 6.8 ps after the
  decoded setpoint at typical, so a model started from ``natural_start_error_ps`` and
  ``reference_step_ps`` begins 6.8 ps further out than the bench's first error. With the ring's
  fine step and 5 GHz code as measured in the loop, and the start taken in the frame of the decoded
  setpoint, the model agrees within 16 % at typical, 14 % at slow and 8 % at fast. Because these
  inputs come from the same runs, this confirms the cause but does not yet predict the runs.

Loop model
----------

Controller against the logic
  The model's controller is checked against the logic on the words and counts of the three
  sign-off lock runs (``tests/cases/twin_stimulus.json``), cycle by cycle in state, codes and the
  period and gain estimates (``tests/logic/test_twin.py``). The model had dithered the fine code,
  and stepped its PRBS and the gain LMS, during acquisition, where the logic holds the dither at
  zero. Its first dither of -1 took a whole code off the first correction of the pull-in. Its
  normaliser also moved the period on the align cycle, which the logic does not. Both now follow
  the logic. The model's arithmetic is exact and the logic's is rounded, so the sigma-delta may
  carry a fraction across an integer one cycle earlier or later, and the fine codes are compared
  by their running sum to within one code. The logic on the recorded words also retraces the
  states that each transistor run showed. These fixes leave the model's agreement with the
  sign-off runs at 59 % at typical, 77 % at slow and 15 % at fast, because it is set by the ring's
  inputs described under the closed loop.

  The logic now takes the model's rules for a preset start, the seed trials and the gain LMS
  (Seed trials of 64 cycles, Gain LMS gear), and on the recorded words the two agree in the
  period estimate at every word. The recorded runs are preset starts of 34 words, so they reach
  neither a seed trial nor the gear. The slow run agrees throughout. At typical and fast the logic
  engages two cycles after the model (Settle band one lsb short).

Settle band one lsb short
  The logic compares the acquisition error with two TDC steps formed as its own truncated product
  of the period reciprocal, while the error is the difference of two such products. An error of
  exactly two steps can then come out one lsb (2^-16 UI) beyond the band, and on the fast and
  typical runs' words the logic engaged two cycles after the model's exact arithmetic. A band one
  lsb wider made the fast and slow runs engage a cycle early instead. The fix was in the model:
  its controller is now the logic to the bit (``ostrel/model/logic``), one class a module of
  ``rtl/``, each run in cocotb beside its RTL instance on that instance's own inputs
  (``tests/logic/test_lockstep*.py``), and the whole loop logic beside ``ostrel_core``. On the
  words of the sign-off lock runs of commit 21705ea the model and the logic agree in every state,
  code and estimate, and the logic retraces each run's states (``tests/logic/test_twin.py``). The
  runs of commit 24ec15b were recorded before a preset carried the duty ratio, so the logic no
  longer retraced the typical one; the stimulus was written again from the later runs. The loop's
  equations stay in ``ostrel/model/loop.py`` for the ramp's terms, which only they can switch off.
  On the logic's own controller the ratio after the 60 C swing at fast, FCW 16, from seeds 40 %
  low reads -1.98 % (``signoff sim`` of the model bench on commit eae0463), inside its 2 % budget,
  where the equations read -2.01 %.

Placeholder bands of a local fit
  ``local_fit`` spaced its placeholder bands linearly 5 % apart, so at the fast corner's connected
  coarse code 22 the lowest bands had a negative period and the fit was refused. The bands are now
  spaced geometrically.

Period estimate at the fast corner
  At fast one period is 31.7 TDC steps against 32 taps, so a whole period is almost never visible
  in the word. The model learned the duty ratio from whole periods only, so it never reached its 63
  learned samples, the half-period path never turned on, and the period estimate kept its seed
  (40 % off when seeded 40 % off). The logic already learns the duty ratio and the period in band
  search from both half periods, because the phase rolls through every value there, so high and
  low halves show in turn. The model now does the same, and in lock the period comes from the
  half period before the setpoint scaled by that duty ratio. No estimate made in lock can do
  better at fast, where only the low half is visible and a half period alone cannot separate the
  period from the duty ratio. The duty ratio moves by under 0.3 % from 0 to 100 C in the DCO fits.

  A preset start ran no search, so at fast its period estimate kept its seed. A preset now loads
  a duty ratio (``duty_seed``) with its codes and takes it as learned, so the half period corrects
  the period seed in lock. The wrapper carries the seed on its nine free input bits
  (``din[127:119]``, 2^-9 of a period), and the lock bench takes it from the code search's runs of
  the two fine codes around 5 GHz, at the preset's fraction between them. In the harness at fast
  with a duty of 0.45 and the SAFF clock dither on, the period came within 0.4 % of the ring's
  31.74 steps in 400 cycles from seeds 40 % high and 40 % low
  (``preset_duty_seed_with_period_seed_40_percent_off_fast``). Without the clock dither the parked
  edges read whole steps and the estimate settled 3 % high. The model's controller loads it
  the same way (Estimates after a preset start).

Gain estimate with a dithered SAFF clock
  A single subtractive dither of eight levels on the SAFF clock, spanning one step, linearises the
  mean TDC reading only when its span is exactly one step. With a stage of 0.8 or 1.2 steps the
  fine-gain estimate settled 22 % high or 16 % low at every corner, about the inverse of the span,
  because the loop parks where the mean reading has that slope. The size estimate, found by
  correlating the phase step with the dither level, also read 1.2 to 1.35 steps for a dither of
  exactly one step, because with the edge parked the reading crosses only one tap boundary as the
  level runs. Subtracting the estimate cannot repair the span. The dither is now three stages in
  series, each of eight levels spanning one step nominally and driven by its own three bits of a
  PRBS23, and the logic estimates each stage's size by its own correlation and subtracts each.
  The sum of three uniform dithers keeps the mean reading close to linear when each stage is 20 %
  off (its nonlinearity falls with the cube of one stage's response at the step frequency), and
  it spreads the sampled phase over nearly three steps, so the correlation no longer depends on
  where the loop parks. With stages of 0.8, 1.2 and 0.8 steps and unequal levels, the model's gain
  estimate lies within 4.2 % and each size within 4.2 % at every corner. The dither runs only
  while tracking, so the count and the word cannot disagree near tap 0 in a search. It delays the
  edges by up to 2.6 steps, which still leaves the falling edge at fast and FCW 16 inside the line.

Settle test with the clock dither in the loop
  With the clock dither among the model's terms the model bench still found no settled gain
  estimate. At typical and FCW 20 the estimate came within 2 % of the truth after about 12,000
  cycles and then wandered by 2 % rms between chunks of 4096 cycles (0.95 to 1.025 of the truth
  over the last quarter), because the dithered TDC reading leaves a quantisation error of about
  one step in every phase step, which the LMS at a rate of 2^-11 averages over only a few thousand
  cycles. The test asked three successive chunk means to agree within 0.2 %, which only a
  noiseless estimate parked in one bin had met. An estimate now counts as settled when every chunk
  mean of the last quarter of the run lies within its normalisation budget of their mean (3 % for
  the period, 7 % for the gain), and the bench gives the loop at that mean and at the least and
  greatest chunk of the last quarter (bandwidth_least_mhz, bandwidth_greatest_mhz,
  peaking_greatest_db), so the wander shows in the figures.

Bandwidth and peaking from the sampled loop alone
  The bandwidth and peaking rows were taken from L(z) at the gain ratio of one settle run at
  FCW 20 and the corner's own temperature, with the delay taken as two cycles. A change of the
  logic's latency or a wrong gain at FCW 16 would have left both rows met. They are now read from
  the transfer measured in the model with tones on the reference, at FCW 16 and 20 and at 0 and
  100 C, and L(z) is fitted to each case. On the recorded slow and fast fits and in a model run
  at typical every case fits a delay of two cycles at a gain ratio of 1.010 to 1.023, within
  0.3 % of the ratio of the normaliser's own estimates over the tones, and the measured bandwidth
  and peaking lie within 0.035 MHz and 0.02 dB of the fitted loop's. Tones played one after
  another read the gain estimate at different moments of its wander and scattered by 0.1 dB
  near 5 MHz, so the tones of a run now play at once.

Spill error in the ramp
  The model's ramp peak is set by the spill of the integral into the medium bank. Node b's medium
  unit is about 4.6 % larger than those of nodes a and c at typical, and up to 10 % at fast, so one
  ratio fixed at its band-search value is off by several percent on two spills of every three.
  Measured at mid-scale the ratio seed was 4 to 6 % off, so the model's search measures it within
  three codes of the chosen medium code. The ratio correction keeps one ratio for each node and
  measures the switched unit after each spill from the integral one and two windows of 512 cycles
  later, less the integral's own slope over the second window. A node's first measurement
  replaces its ratio, and later ones move it by a quarter when they lie within a sixteenth of it.
  A ratio 40 % low made the integral spill back within a hundred cycles, again and again, so no
  window completed. A spill back on the same unit within the window now raises that ratio to the
  integral's travel since the spill, by a quarter at most, and a measurement starts only from an
  integral that has not spilled for a window. The first model check of the corrected ratio read
  3 % off on every third spill. The check took the truth from frequency steps at the middle fine
  code, which differ between a spill up and a spill down, while the integral compensates in
  period. The truth is now the unit's period step over the fine unit's period step, and each
  first measurement lies within 0.1 % of it.

First spill on each node in the ramp
  With the clock dither in the loop the ramp at slow and FCW 20 peaked at 27.7 ps against 20 ps.
  The peak followed the first spill on ring node c, which took the band search's single ratio for
  all three nodes, 14.12 fine codes against the node's 13.52. Later spills use measured ratios and
  move the phase by under 10 ps.

  The band search now seeds each node from its own unit. After the gain it measures the rates of
  four adjacent medium codes, from one below the chosen code and kept inside the bank, so that
  each one-code step switches a unit on another node (unit 62 - code, on node (62 - code) mod 3).
  The chosen code's rate is taken from the two fine trials, so three 16-cycle trials measure the
  other codes, one trial more than the old pair of codes 8 apart. Two corrections are made
  because the ring adds period with each capacitor, while the search measures rate.

  * The chosen code's rate at the middle fine code is the harmonic mean of the fine trials'
    rates, which lies below their mean by span^2 / (64 FCW) cycles over 16 cycles (about 0.5 %
    of a unit at slow).
  * Each rate step is scaled by the square of the chosen code's rate over that at the step's
    middle, to first order one less the rate offset over 16 FCW. Without it the step 1.5 codes
    from the chosen one reads 4.4 % high at slow.

  Without TDC quantisation the model seeds every node within 0.2 % of its unit (the ring of
  ``test_cold_start_seeds_the_ratio_of_each_node`` at FCW 15 to 22). With it, TDC
  quantisation and the period estimate, which is still settling during these trials, leave up
  to about 2 % on a one-unit step, and the gain seed adds its own error (up to 4 % at fast in a
  ring with the fast corner's steps). The cases ``node_seeds_slow`` and ``node_seeds_fast``
  (logic) and ``test_cold_start_seeds_the_ratio_of_each_node`` (model) check each node's step
  within 3 % in a ring linear in period.

  The model bench (``signoff sim signoff/ostrel.toml model --corner slow``, then typical and
  fast, on commit 6b77f54) gave the figures below, from the model, with no loss of lock and no
  band search in any ramp. The bench prints the worse control word's peak. The other word's
  peak comes from ``ostrel.model.figures.ramp`` on the bench's own fit (``model_fit.json``) with
  the same code. The cold start takes one more 17-cycle trial (68 ns). At slow it took 1.02 us
  and the ramp peaked at 27.7 ps on commit c6960e5 (the same bench).

  .. list-table::
     :header-rows: 1

     * - Corner
       - Ramp peak, FCW 16
       - Ramp peak, FCW 20
       - Cold start
       - Doubled wire load (ramp, cold start)
     * - slow
       - 8.2 ps
       - 15.6 ps
       - 1.10 us
       - 14.4 ps, 1.08 us
     * - typical
       - 13.0 ps
       - 12.0 ps
       - 1.13 us
       - 13.1 ps, 1.12 us
     * - fast
       - 12.2 ps
       - 12.0 ps
       - 1.18 us
       - 10.4 ps, 1.18 us

  At fast the period estimate is still settling during the gain trials, and the seeds of nodes
  a and c came out 4 to 5 % high in the cold start at FCW 16 on that fit. The ramp there peaked
  at 12.2 ps all the same.

Count against the first SAFF
  If the counter counted at the ring node itself, a falling edge within about 17 ps before the
  reference edge put the held count one UI off, and the band search's gain seed came out 38 % wrong
  at slow with doubled wire loads. The model takes the count as the first SAFF sees the edge, which
  is what a zero COUNT_OFFSET in the logic assumes. The lock bench's count rows check it on
  transistors at FCW 20 only.

  The model then took the count at the dithered SAFF 0 clock, so the count followed the SAFF clock
  dither. On the chip the retimer's reference keeps the dither block's level-0 delay. The model
  now counts the rising edges before the first ckv_c fall after the retimer's decision, which lies
  a fitted delay after the level-0 SAFF clock edge (``TdcFit.retimer``, 0 until the tdc bench
  measures retimer_decision_FCW_ps), with one more edge when the ring is low there. The count
  therefore moves only at a falling edge, and a dither level that moves the word leaves it alone
  (``test_dither_level_moves_the_word_but_not_the_count``).

Count above 32 cycles a reference
  In the logic bench at the fast corner the behavioural ring, which takes the largest coarse step
  at every code, ran at 8.07 GHz on the search's trial at coarse 24. The 5-bit count then wraps,
  the search reads the band as slow and walks to the fastest band, and calibration fails. The
  transistor ring's middle band is about 5.9 GHz at fast, but its fastest band reaches 12.2 GHz.
  The band search now unwraps each phase increment of a coarse or medium trial. A trial of the
  binary search always lies above the nearest trial that read slow, so an increment more than one
  cycle below that trial's rate has wrapped and gains 32 cycles. Unwrapping each increment rather
  than the trial's sum keeps a trial at exactly 32 cycles right, whose increments read either
  near 0 or near 32. The rule holds while no band runs more than 31 cycles a reference above the
  mid-scale trial (about 25 at fast) and the mid-scale trial itself stays below 8 GHz.

  The first trial after the wrapped one then came out 32 cycles short over its 8 cycles. Its
  first sample lay near the falling edge, and the rate of the wrapped trial predicted its integer
  part, because the rate was dropped only after that sample. The last trial's rate is no longer
  used on the first interval of a new trial. The fractions of the wrapped trial's samples were
  also read with a period estimate of about 30 TDC steps against the trial's 19.6, left from the
  trials before, so its error was 0.044 cycles a reference off against the 0.03 that the count
  case allows. During the coarse and medium trials the period estimate now follows each sample at
  a shift of 1 (0.027 off), and the later steps of the search return to the normal filter. The case ``trials_above_8_ghz_in_search_fast`` runs two trials at and above 32
  cycles a reference.

Ratio seed at the end of the ring's range
  The band search seeded the medium-to-fine ratio from the medium search's first two trials, at
  mid-scale and 16 codes away. With the retimer 3 TDC steps early at slow and FCW 20 the mid-scale
  trial, which ran within 0.03 cycles a reference of the word, read one count slow, so the search
  climbed, and the trial 16 codes up lay past the ring's highest rate (5.56 GHz). The ratio came
  out at 7.0 against 13.9. The same happens without skew whenever mid-scale runs just below the
  word near the top of the range. The ratio is now measured after the gain, at medium codes
  next to the chosen code with the fine code at mid-scale, over 16 cycles each, which stays where
  the ring reaches the word (First spill on each node in the ramp). The case
  ``ratio_seed_at_the_top_of_the_range_slow`` isolates the range end.

Estimates after a preset start
  The model bench took its normaliser figures from a preset start at FCW 20 with seeds 40 % high,
  and its settle test asked only that each estimate be steady. At fast one period is 31.7 TDC
  steps, so in lock no second rising edge reaches the line and the period can come only from the
  half period before the setpoint and the duty ratio. The half-period path waited for a duty
  ratio that only band search teaches, and a preset start runs none, so the period kept its seed
  40 % off and the gain estimate, read in units of that period, settled 29 % low while the loop's
  gain stayed right. The same held at typical for FCW 16 to 19, where the 32 taps (245 ps) span
  less than a period plus the setpoint. A preset start now loads a duty ratio with its codes, as
  the duty ratio that the TDC shows at those codes, and the half-period path takes it as learned.
  From seeds 40 % high or low the period then ends within 1.1 % of the truth at every corner. The
  logic needs a duty seed among its preset registers and the learned flag set by a preset start.

Ratio seeds quantised by the TDC
  Band search read each node's ratio from the rates of adjacent medium codes over 16 cycles each.
  Both ends of a trial are read to one TDC step (1/31.7 of a cycle at fast), so a one-code step of
  about 0.2 cycles a reference carried up to 2 % from each trial, and the gain seed, read the same
  way, added its own error. At fast and FCW 16 nodes a and c were seeded 4.2 and 4.7 % high (2.9 %
  on the mean, the ratio_error_pct of the bench), against 0.03 % with the TDC unquantised. The fine
  trials and the ratio codes are now read over 64 cycles, which leaves every node within 1.2 % at
  FCW 16 to 20 at every corner on the sign-off fits. The cold start takes 0.9 us longer. The logic
  needs its seed trials lengthened to 64 cycles, with the gain and step arithmetic scaled to match.

Ratio after a temperature swing
  A node's ratio moves by a quarter of each measurement, and a node is measured about once in
  three spills, so over the bench's swing of 60 C and back the estimate trails its unit. At fast
  and FCW 16 the units' ratio falls by about 4 % from 0 to 58 C, and the estimates came back
  1.5 to 1.9 % low, against 0.7 % at lock. This is inside the 2 % budget and is left as it is.
  With the ring's and the TDC's noise seeded and the TDC fitted over temperature, the same case
  came back 2.13 and 2.14 % low from the two presets and 1.97 % low from a cold start (sign-off
  run on commit 6b564ed), over the budget, so the row stands in ``signoff/pending`` again.
  Temperature moves the three nodes' units alike, so a learned node now takes half of each
  measurement and the other two nodes a quarter of it, in the logic, its twin and the equation
  loop. A common error then falls by two thirds a measurement against a twelfth before, while an
  error of one node alone still falls by a quarter each time that node is measured. The same
  case at fast, FCW 16, over the noise seeds 1 to 3 (``scripts/estimate_seeds.py fast 16``, on
  the recorded fits and noise) came back within 1.46 % from every start,
  against 1.97 to 2.36 % with the old rule, and within 1.2 % at typical and slow. Two other rules
  were tried on the same seeds: half of each measurement on the measured node alone (worst
  1.87 %) and a quarter on it with an eighth on the others (worst 2.02 %). The ratio read at lock
  after a cold start, which the band search seeds, reached 2.18 % at typical, FCW 16, with noise
  seed 3 (0.53 % with seed 1, which the bench runs); the first spills correct it. In the sign-off
  run on commit 85f780a the fast, FCW 16 case read +0.51, -0.59 and -0.60 % after the swing from the
  two presets and the cold start, and no ratio lay beyond 1.28 % at any corner or wire load.

Gain estimate under mismatch
  The first run of the mismatch bench (``signoff sim`` on commit 4d1787e) held every row, with
  the bandwidth at 5.00 to 5.08 MHz and the peaking at most 0.98 dB, but the gain estimate read
  8.9 to 9.6 % low in five of the twenty cases with each seed's own line (seeds 106, 107 and
  110), against 7 % in the budget and 0.8 to 3.3 % with the fast corner's line. The estimate's
  truth is the ring's own gain, a fine code's frequency step over the reference, while the logic
  reads the phase in the line's steps where the loop parks and turns it into a share of a period
  with the period estimate, which spans the whole line. With mismatch the steps around the
  parking tap differ from the line's mean, so the estimate carries the local step over the mean
  one. That product is the loop gain which the normaliser must cancel, and the bandwidth shows it
  did. ``scripts/line_gain_probe.py`` ran the recorded typical ring in the model with the lines of
  seeds 101, 106, 107 and 110 as measured and with each made uniform between its end taps: the
  estimate read 3.4 to 10.9 % below the ring's gain with the measured lines and 0.65 to 3.4 %
  below with the uniform ones, while the gain ratio of L(z) fitted to the measured transfer stayed
  1.15 to 1.82 % above one in every case, line made uniform or not (run with this script as
  committed in 0171498). The mismatch bench now prints that fitted ratio for each case as
  ``loop_gain_error_pct``, the figure that the 7 % budget protects, beside the estimate's error
  against the ring's own gain. Nothing in the logic changed. In the sign-off run on commit 9cf5039
  the loop gain lay 1.02 to 1.89 % above the design over the twenty own-line cases and 0.79 to
  1.46 % with the fast corner's line, while the estimates against the ring's own gain read 0.90
  to 9.56 % low with the own lines, as before.

CI wall time with the planted faults
  signoff starts the faults once every row has run, so they come after the lock runs. In the
  sign-off run on commit 9cf5039 the rows took 3,635 s and the faults 883 s, set by the model
  bench of the fine units' fault, and ``.ci/run`` took 4,795 s, 5 s under its 80 minutes. Every
  run of that day was slower than the day before with the same work (the lock runs 39.6 to
  43.8 ms a step against 34.4 to 37.9 ms, the model bench at typical 926 s against 750 s), and the
  longer line deck added about 40 s to each model bench. The model bench was shortened since
  (Model bench time), and the rows' share can only fall with shorter lock runs.

  On a clean clone of commit 2c645a7, with the tests beside the sign-off, a preset wait of two
  cycles in the lock runs and 40 kicks of the ring, ``.ci/run`` took 4,691 s. The tests took
  454 s, the rows 3,943 s and the faults 713 s. The lock runs took 66,981 to 72,733 steps at 43.6
  to 47.4 ms a step, against 35.0 ms for the typical run's 69,351 steps in ``signoff sim`` earlier
  the same day, so the rows were set by the machine's speed. The model bench of the fine units'
  fault is still above 10 minutes.

  On a clean clone of commit d81ec97, with 24 kicks of the ring and the model bench's other cuts,
  ``.ci/run`` took 4,642 s: the tests 507 s, the rows 3,791 s and the faults 809 s. The model
  bench took 509 to 635 s a point among the rows, against 651 to 827 s on 2c645a7. The fine
  units' fault reran it at typical in about 690 s (DCO and TDC fits 320 s, ring noise 154 s, TDC
  noise 82 s, loop and transfer 82 s), and the line fault's six tdc runs set the end of the
  faults. The lock runs took 40.4 to 45.3 ms a step.

Bench line window
  The tdc bench's line deck gave each edge 600 ps to cross the 33 taps, so a line slower than
  about 18 ps a step, only a fifth above the 15 ps limit, stopped the bench with a tap that never
  crossed instead of printing a failing step. The line fault planted for the tdc_step row (tap
  loads drawn at four times their size, 20.8 ps a step at slow, 100 C) showed it. Each edge now
  has 1 ns, room for about twice the limit; the deck runs to 2.2 ns instead of 1.4 ns.

Planted circuit faults
  The plan's example of a circuit fault that moves a model row, a fine bank whose switches take
  the inverted code, makes every fine code speed the ring up. The model's ring fit (``DcoFit``)
  refuses a negative unit step, so by its code the model bench would stop with that error, which
  is a crash and not a catch; that patch was not run. The planted fault is a sizing slip instead:
  fine units of 1 fF in place of 0.267 fF. Scaling the fine units of the typical fit of the
  sign-off run on 85f780a in the model alone, with the recorded noise, gave a jitter of 5.12 ps
  at three times, 6.95 ps at four and 8.67 ps at five, with the cold starts at FCW 16 and 20 locking; at fourteen times, the
  medium unit's size, the model stops because the gain seed leaves the logic's 16-bit port. In
  ``signoff sim`` of the model bench at typical with the patch (commit a472e57) the loop locked
  from every start, the jitter rose from 2.06 to 8.04 ps, the ramp's peak to 25.7 ps, and the
  bandwidth moved to 4.37 MHz. The second fault draws the line's tap loads at four times their
  size; with the patch, ``signoff sim`` of the tdc bench at slow, 100 C read a step of 20.8 ps
  (22.4 ps at doubled wire load) with the line deck of commit 27c6622, and 13.5 ps at fast, 0 C
  on commit a472e57.

Count near the falling edge in acquisition
  With the ring's and the TDC's noise in the logic bench's plant, seven slow-corner cases of the
  band search failed to lock. Alignment had placed the ring 0.45 UI off the setpoint, and
  acquisition then read the phase error 1 UI off on every edge whose falling edge lay within four
  taps of the first: the retimer decides 16 ps before the SAFF clock edge at slow and the SAFF
  clock dither delays the word by up to 2.6 steps more, so the count and the word could place the
  fall on opposite sides. Acquisition took its integer part from the count on every edge, and the
  wide gear pulled the phase to and fro by a whole cycle. Without noise the loop left that region
  before it mattered; with the ring's noise alone or the TDC's alone the same cases passed, which
  shows how narrow the margin was. Acquisition now takes the integer part nearest the prediction
  on an edge that the guard flags, as tracking does, in the logic, its twin and the equation loop.

Gain estimate with doubled wire loads
  At an LMS rate of 2^-11 the gain estimate averages the quantised phase steps over about 4000
  cycles, while a fine code moves the phase by well under a TDC step. With doubled wire loads the
  means of 4000-cycle chunks wandered from 0.90 to 1.13 of the truth at fast, and the bench read
  the estimate 7.1 % low at slow (FCW 16, preset 40 % high) and 6.9 % low at fast over its last
  20,000 cycles. The LMS now steps down to 2^-13 once it has tracked for 16,384 cycles after a
  search or preset start, so the first settling is as fast as before. The worst read is then
  4.5 % and the bandwidth over the chunks of the last quarter stays within 4.88 to 5.17 MHz at
  fast with doubled wire loads. The logic needs a counter of tracking cycles from each search or preset start and a shift
  of 13 in place of 11 once it runs out.

Preset start and a new control word
  The model took a single control word a run and searched again only on a bank limit while
  tracking, so it could not show that a preset start never searches. It now takes a word for
  every cycle. A preset start loads its codes, the period, gain, ratio and duty seeds and the
  fractional integral once, and counts as a search completed at the present word. A different
  word, or a bank limit while tracking, starts a band search from mid-scale as after a cold start,
  and acquisition takes the integer part from the count. At fast a preset locked at FCW 20 and
  then set to 16 searches once and locks at 4 GHz, and presets 3 % high or low search and lock at
  5 GHz (``tests/test_model_preset.py``).

Node ratio at zero
  A node's ratio of zero gave a spill threshold of two fine codes with nothing preloaded, and the
  spill-back rule and the gate on a first measurement kept it at zero until the next search. Each
  node's ratio is now floored at half the mean of the other two nodes, after every update and at
  the start. Seeded at zero on node a at slow, the ratio starts at half the others' mean, is
  raised by the spill-back rule as the ring cools from 100 C, and ends within 2 % of its unit.

Estimates held to the truth in the model bench
  The model bench runs a cold start and preset starts with the period, gain and ratio seeds 40 %
  high and 40 % low, at FCW 16 and 20 and at its corner's temperature. Each run holds for 4000
  cycles, swings 60 C toward mid-range and back at 0.1 C/us, which spills on every node, and
  holds for 20,000 cycles. The period and gain estimates are read as their means over the last
  20,000 cycles and each node's ratio at the last cycle, and from the cold start also at lock.
  Each is held to the truth from the bench's own fits at the codes and temperature of the read:
  the period in mean TDC steps, the fine gain as half the rate difference of the codes either
  side, and each node's unit period step over the fine unit's period step. Every estimate is
  printed with its error (estimate_period_error_pct_cold_16 and so on), with the worst of each
  kind as period_error_pct, gain_error_pct and ratio_error_pct. The bench fails only where an
  estimate cannot be read, after a failed calibration or where the loop is not locked at the
  read. The loop figures come from the settle run at the means of its last quarter, with its
  least and greatest chunk, even where an estimate wanders more than its budget.

  The model bench at each corner on commit 6ce6af2 (``signoff sim signoff/ostrel.toml model
  --corner fast``, then typical and slow) gave the worst errors and loop figures below, with no
  loss of lock and no band search in any ramp. The first row is the same bench at fast before
  these changes, when the errors came from the settle run alone and the doubled wire load gave no
  loop figures.

  .. list-table::
     :header-rows: 1

     * - Corner
       - Period
       - Gain
       - Ratio
       - Bandwidth (least, greatest)
       - Peaking
       - Ramp peak
       - Cold start
     * - fast, before
       - 40 %
       - -29.3 %
       - 2.87 %
       - 5.04 (4.87, 5.24) MHz
       - 0.95 dB
       - 12.2 ps
       - 1.18 us
     * - fast
       - 0.13 %
       - -2.0 %
       - -1.91 %
       - 5.04 (4.91, 5.13) MHz
       - 0.95 dB
       - 9.0 ps
       - 2.09 us
     * - typical
       - -0.48 %
       - -2.5 %
       - 0.99 %
       - 5.03 (4.96, 5.10) MHz
       - 0.95 dB
       - 13.2 ps
       - 2.07 us
     * - slow
       - -0.68 %
       - -3.2 %
       - 0.36 %
       - 5.09 (5.06, 5.13) MHz
       - 0.94 dB
       - 9.2 ps
       - 2.05 us
     * - fast, doubled wire load
       - -0.38 %
       - -4.5 %
       - 1.46 %
       - 5.01 (4.88, 5.17) MHz
       - 0.95 dB
       - 7.2 ps
       - 2.11 us
     * - typical, doubled wire load
       - -1.05 %
       - -3.5 %
       - 0.82 %
       - 5.07 (5.02, 5.13) MHz
       - 0.94 dB
       - 12.5 ps
       - 2.09 us
     * - slow, doubled wire load
       - -0.21 %
       - -4.4 %
       - 0.70 %
       - 5.12 (5.01, 5.22) MHz
       - 0.93 dB
       - 11.7 ps
       - 2.04 us

TDC and reference buffer
------------------------

Bins paired up in the decode sweep
  A falling tap crosses the next rising tap near 0.13 V, where the SAFF's NMOS input pair is off,
  so those SAFFs decided 0.73 to 0.85 of a step late and neighbouring bins paired up. Bleeds and a
  PMOS input pair fixed it; a NAND-switched header stops the 37 uA per SAFF that path drew while
  the clock was high.

Step moved with the SAFF clock and the wire load
  With 4-fin SAFF inputs the step was 32 % larger with the clock high, and a 1-fin line gained
  29 % with doubled wire. 2-fin SAFF inputs, 2-fin line stages and idle inverter loads on each tap
  cut these to 4 to 9 % and 14 to 16 %.

Reference buffer edges and skew
  A 16-fin driver gave 16 ps edges and 9 ps of skew. A 32-fin taper and a slowed fref_b stack
  fixed both. The operating point at slow and 0 C needed node hints on the taps.

SAFF clock dither
-----------------

Varactor levels out of order
  The first stage used nmos varactors on its rising delay node, with source and drain on a
  one-fin control inverter. An nmos varactor inverts only once the node passes its threshold,
  late in the rising edge, so a unit moved the delay by about 0.04 ps, and with 8, 16 and 32 fins
  the levels came out out of order (steps of 0.25, 0.01 and -0.33 ps), because the control nets
  bounced on the channel charge. The varactors are pmos, inverted while the node is low, and each
  bit's control buffer has as many fins as the bit has units.

Switched capacitor alone did not follow the step
  A stage loaded only by switched capacitors, as in the DCO's banks, spanned 1.05 TDC steps at
  typical, 1.36 at slow and 100 C and 0.79 at fast and 0 C. The capacitor spread adds 10 % each
  way and a fixed capacitance does not follow the gate loads of the taps. A stage of pmos
  varactors alone moved the other way (0.96 steps at slow and 0 C, 1.26 at fast and 0 C), because
  the inverted part of the swing grows with supply and falls with threshold. Each unit is now a
  varactor and a switched capacitor in parallel, whose shares cancel to within a few percent.

Uneven levels with weighted units
  Units of one, two and four times the capacitance gave a first level step of 0.67 ps against
  about 0.9 ps for the others, because an off unit still loads the node through its floating net
  and that residue does not scale with the unit. The bits now switch one, two and four equal units.

Stage size in the chain
  A stage measured alone behind the reference buffer spanned 1.02 steps at typical, but in the
  chain of three the same sizes gave 1.21 to 1.29 steps. The second and third stages see the
  slower edge of the stage before, and the last one drives the output buffer's Miller load. The
  units were sized in the chain.

Reference rate of the dither bench
  The dither bench needs one reference edge for each level, 28 in all. At 250 MHz with a 2 ps
  maximum step a temperature took about 3 s of processor time a cycle, and a 10 or 20 ps maximum
  step moved the delay by 0.7 ps and the stage size by 3 %. The bench runs the reference at 1 GHz,
  with the code still changed in the middle of the low phase. At typical and 25 C the same
  sequence at 250 MHz gave every stage size within 0.001 steps of the 1 GHz run and a quarter of
  its power (1.39 against 5.55 uW). The mid code comes four times in the sequence after different
  codes and reads the same to within 0.001 ps.

Inverted output read as a delay
  The first edge pairing took the output's next rising edge after each input edge. An inverted
  output rises at the end of its pulse, before the next input edge, so it read as a delay of half
  a period. The output must now be low at each input edge.

Enable latch opened ahead of the dithered clock
  The reference buffer's enable latch was transparent while fref was low. With the dither
  between frefi and the clock gate, fref falls 42 to 101 ps before the gate's input, so a ref_en
  that rose during a high phase reached the gate while fref_dly was still high. A 40 ns slice of
  the typical lock deck showed a SAFF clock edge at 11.07 ns, 2 ns after the reference edge before
  it. The reference buffer and the dither alone, with ref_en rising and later falling inside a
  high phase, gave a pulse of 16 to 47 ps at the three corners and levels 0 and 7, and cut the
  last pulse short by 23 to 56 ps. The latch is now clocked by fref_dly and a one-fin inverter of
  it. The same deck then shows no short pulse at any corner or level, and the skew between fref_b
  and fref_tdc stays at 2.6 to 2.8 ps.

Noise and jitter
----------------

Ring nodes out of reach of a kick
  A current kick into ``xdco.a`` from the top level of the ISF deck moved no edge, because ngspice
  does not connect a top-level element to a subcircuit's inner node. The noise decks instantiate
  ``dco_probe``, a copy of the dco subcircuit made at run time from the netlist in use with the
  ring nodes and the buffer and split outputs brought out as ports. ``circuits/dco.sp`` is
  unchanged.

Dummy outputs at their switching point in .noise
  Holding only the ring nodes in the .noise deck left the node buffers', split's and dummies'
  outputs to settle at their own switching points, where .noise found gains that the running ring
  never has: a dummy read 1.65e-5 A/sqrt(Hz), about 1e7 times a ring device. Every buffer, split
  and dummy output is now held at its transient voltage, so its drain noise lands on its own
  output and reaches the ring only through gate capacitance. The jitter that these stages add to
  ckv_a, ckv_b and ckv_c does not accumulate and is left out of the estimate (doc/noise.rst).

SAFF noise from charge kicks
  A first estimate of the SAFF's input-referred noise balanced the SAFF with a charge kick on one
  input node. At typical it gave 6.5 to 16 mV depending on the kick's size and on where the SAFF's
  offset of a few mV was balanced, and at fast it found an offset near 38 mV and a decision that
  did not change sign between -80 and +80 mV. The noise is now read by .noise on the input pair's
  nodes, integrated with their signal currents from the clock's rise until the latch takes over.
  The latch devices are left out, so the SAFF figure is trusted to within a factor of 2. It is
  under a tenth of a TDC step at every corner, and the TDC's noise gives 0.09 ps of the 2.06 ps
  at typical.

Cross-check of the ring's noise
  The transient with seeded thermal noise read 0.42 of the ISF estimate for the same stationary
  sources, a factor of 2.4. The jitter estimator reads 0.76 of a random walk's growth on runs of
  this length, which leaves 0.56, within 1.1 standard deviations of the estimator's scatter. The
  ISF estimate is the larger, so the model's ring noise errs high. An intercept of 221 fs rms
  against about 80 fs on a pure random walk is not explained (doc/noise.rst).

Period estimate after a swing with doubled wire loads
  With the TDC fitted at 0 C and 100 C and interpolated, the period estimate at typical and
  doubled wire load ends 2.6 to 2.7 % low after the 60 C swing and back, against 0.06 to 1.04 %
  either way with one TDC fit (``signoff sim`` of the model bench at typical on commits d13bdab
  and 9a6534f). The period at the home temperature is about 28.5 steps, so the word rarely
  shows the three edges that teach the duty ratio, and the ratio learned while hot (0.487) stays.
  The half-period estimate then settles at 28.5 (1 - 0.5015) / (1 - 0.487) = 27.7 steps. The
  moving step exposed this behaviour of the logic; it stays within the 3 % budget and is not
  changed.

Measured transfer joined to the fitted loop
  The jitter sum takes the measured transfer between its points (0.3 to 60 MHz) and the sampled
  loop at the fitted gain and delay outside them. Near 0.3 MHz, 1 - H is about 0.06, and the
  points' own error of about 0.002 in H shows as a step of up to 3 dB in the in-loop curves of
  the ring's flicker and the gain dither in doc/plots/phase_noise_typical.png. Below 0.3 MHz
  those terms are far under the total, and the sum by source matches the edge run's jitter
  within 1 % at typical (2.06 and 2.07 ps).

Kicks a node for the ISF
  The ring's kick transient took about six minutes of the model bench at 20 kicks a node (64
  kicks with the four of twice the charge). ``scripts/kick_count.py`` estimated the ring's noise
  at typical at the codes of 5 GHz in the recorded fits (27, 33, 16) for each count, and took
  each estimate through one transfer measured on the recorded fits, noise and retimer decisions,
  so that only the kicks differ (``.venv/bin/python scripts/kick_count.py --corner typical
  --folder build/kick_count 20 12 8 10 14 6``, the computation of commit 2e1cf5b, one core with
  other runs on the machine). Ring is the ring's thermal and flicker share of the jitter, and the
  run time is that of the whole ring estimate.

  ============ ===== ============ ============== ========== ========== =======
  Kicks a node Kicks Thermal (Hz) Flicker (Hz^2) Ring (ps)  Jitter     Run (s)
                                                            (ps)
  ============ ===== ============ ============== ========== ========== =======
  20           64    1010.5       6.103e8        1.099      2.063      357
  14           46    913.2        5.455e8        1.044      2.034      237
  12           40    979.5        5.938e8        1.082      2.054      251
  10           34    800.0        4.863e8        0.979      2.001      179
  8            28    929.1        5.635e8        1.054      2.040      165
  6            22    582.7        2.876e8        0.820      1.929      133
  ============ ===== ============ ============== ========== ========== =======

  The estimate does not converge evenly, because the kicks sample the ISF's narrow peaks at
  instants that move with the count. The ring's terms fell by up to 21 % at 10 kicks a node and
  by 52 % at 6, and the jitter by 0.062 and 0.134 ps. At 12 and 14 the jitter stayed within
  0.03 ps of the 64 kicks, so the bench takes 12 kicks a node (40 kicks), 0.009 ps from the 64.

  The bench now takes 8 kicks a node (24 kicks, the check kicks left out), 0.023 ps from the 64
  in the table. ``scripts/kick_count.py 8`` at typical on branch code of commit b121907 gave the
  same ring terms as the table's row (929.14 Hz and 5.635e8 Hz^2) and 2.039 ps through the
  transfer that today's loop measures. Kicks 2.0 cycles apart instead of 2.5 were tried at 8 a
  node and failed, because the tail after the last kick then ends before the edges that the fit
  needs (edges of node a do not span the kicks), so the spacing stays.

Benches
-------

Singular-matrix warnings
  The runner first failed any deck whose log held a singular-matrix warning, which ngspice prints
  on its way to an operating point that gmin stepping then finds, so the tdc bench failed at slow.
  A failed operating point prints an error, which still fails the run.

Reference pulses of one period in the retimer run
  The first retimer run gave a reference pulse one DCO period wide every two periods. Where the
  rising edge just missed a ckv_c fall, the falling edge met the next one, so the flop never saw
  the reference high and ckr had no pulse at all. The run now repeats the reference every three
  periods with a pulse of one and a half, so that a ckv_c fall always lies well inside the high
  and the low time.

Behavioural counter counting down
  The behavioural loop's ripple counter left its d_tff outputs at XSPICE's default delay of 1 ns,
  so at 5 GHz each stage moved five DCO cycles after its clock edge, and the held count counted
  down and skipped codes. The logic used the count only to align and to flag a slip, so the loop
  still settled. Once acquisition took the integer part from the count, the pull-in drove the
  fine code to both ends of the bank. The toggle flops now switch 1 ps after their clock delay,
  and the count advances by one a DCO cycle.

Power window past the end of the run
  The standby window ended exactly at the stop time and was rejected. The run now goes 0.2 ns past
  the window.

Cost of a step in the running loop
  The sign-off lock runs on commit 24ec15b took 84 to 95 ms a step against 41 ms in the first
  loop's runs, which was first put down to the other runs sharing the machine. It is not: eight
  copies of the same 6 ns slice of the typical deck ran together within 7 % of one alone. The
  cost is the running loop's own. The first 6 ns, while the ring is held, took 46 ms a step, and
  the next 19 ns, with the ring and the line switching, 87 ms, with the step near its 2.5 ps
  limit throughout. ngspice's OpenMP threads evaluate the devices in parallel: two threads ran a
  12 ns slice in 199 s against 271 s (the running part 31 % faster) and wrote the same waveforms
  to the last digit, and four gained nothing over two. The lock deck ran on two threads until
  the sign-off was given one core a run (Sign-off on its machine).

Start codes measured at another step than the loop
  The lock runs pulled in faster than the model from the same start (0.65 a cycle at typical
  against 0.78), held a steady offset of about 8 ps, and at slow drifted to 22 ps, so the model's
  agreement was 50 % at typical and 71 % at slow against 20 %. Replaying the runs' own words into
  the logic gave the codes the loop applied, and from them the ring's fine step in the loop
  (3.42 MHz at typical against the 3.00 MHz seed, about 0.87 of the seed at slow, 1.12 at fast)
  and its 5 GHz point (fine code 13.69 against the preset 14.34, 2.2 MHz fast at typical, 3.6 MHz
  at slow). Both come from the start-code runs. Those run at a 3.5 ps step over three periods,
  while the loop deck runs at 2.5 ps: the ring's period moves by about 500 ppm between the two
  steps, and successive periods alternate by up to 0.2 ps, so an odd window of three periods
  moves a code's frequency by up to 1.5 MHz. At the loop's 2.5 ps step over 20 periods the
  fixture gives 3.42 MHz and puts 5 GHz at connected fine code 18.28, where the loop found it
  (18.31). With the right seed the pull-in is slower, and the model put a typical run at 1.89
  steps over the last 25 of 32 cycles and 0.87 over the last 25 of 35. A whole sign-off run with
  codes measured that way (commit b759122, 35 tracked cycles) was stopped after the fast lock run
  aborted with a time step too small 49.1 ns in, 20 ns after the reference step. The change was
  taken back, so that the lock runs start as in the last whole run.

  It was made again on commit fad4399, with the SAFF clock dither in the loop, the four runs that
  check the committed codes side by side, and 35 tracked cycles. In the whole sign-off run on that
  commit typical held 0.873 steps and slow 0.672 (start errors 61.3 and 58.5 ps, no count error),
  and the model from the same start agreed within 18.7 % and 14.4 %, so lock_corners and agreement
  were met at both corners. The fast run aborted 145.2 ns in, after 29 tracked cycles. It held its
  two cores for 78 minutes, where the earlier fast runs had aborted after 25, and the tdc bench at
  fast and 0 C passed its 60-minute time-out, so that run failed (Short benches past their
  time-out). The change was taken back again, and it waits for the short benches' load to shrink
  and for the fast abort to be understood.

  Measured at the loop's 2.5 ps step over 32 periods, a whole counter cycle, the committed codes
  moved by one fine code at typical and slow and stayed at fast (``scripts/start_codes.py``,
  table of commit 4045178). The seeded fine steps became 3.483, 5.684 and 2.073 MHz, against the
  3.42, 5.4 to 5.6 and 2.02 MHz that the replay of earlier runs found in the loop. With these codes
  and the logic inputs of the fast abort's fix the 35-cycle lock runs agreed with the model within
  10.9 % at typical, 15.4 % at slow and 6.1 % at fast (``signoff sim`` on commit 8c4c302).

KLU for every transient deck
  The whole CI run on commit 5762d9c took 88 minutes here and 94 on the landing machine, so it was
  over its 90, and the short benches, starved by the lock runs, took longer than half their limits
  (dco 53 to 64 minutes against 80, tdc 41 to 49 against 60, power 74 against 120, model 42 to 49
  against 80). A profile of the loop deck put 77 % of the time in the BSIM-CMG evaluation and most
  of the rest in the solver. On a 16 ns slice of the typical loop deck, two threads each, KLU took
  315 s against 356 s with Sparse 1.3 (12 % less), with the same 6,716 time points and DCO edges
  that agree within 0.01 fs. Every transient deck now asks for KLU. KLU breaks .noise in ngspice, so a
  noise deck must leave it out.

Fast lock run aborts at a SAFF clock edge
  With the SAFF clock dither joined, the fast corner's lock run (start codes as in the sign-off run
  on commit 5762d9c, KLU) aborted with a time step too small 37.1 ns in, at the third tracked
  reference edge as it reached the SAFFs: ngspice cut the step to 3.1e-24 s, below its minimum,
  and named neither a node nor a device as the cause. The typical run of the same deck held 1.21 steps. The earlier
  abort of commit b759122 (49.1 ns, other start codes, no dither) happens with Sparse 1.3 as with
  KLU at the same instant, so the solver is not the cause. The same fast deck (from `signoff sim`
  of the lock bench on commit c6960e5), stopped at 39 ns, was then run three other ways. With
  hysteresis in the adc bridges that read the SAFF outputs (0.4 and 0.6 of the supply) it aborted
  2.4 ps later on the same edge. With the trapezoidal rule damped (xmu 0.45) it aborted at 21.1 ns,
  before the logic aligned. With gear it ran to 39 ns, with 15 % more time points. The whole fast
  lock bench was then run with gear and with start codes measured with gear (`signoff sim` on the
  code of commit 0804799): it aborted the same way 29.1 ns in, at the first tracked reference edge,
  as most of the SAFFs resolved within one time step. Every abort so far falls at the fast corner,
  on a reference edge as the SAFFs decide, with either integration method and either solver, and a
  small change of the run moves it or removes it, which is why the fast run of commit 5762d9c
  finished. On commit fad4399 (trapezoidal, start codes at the loop's step, 35 tracked cycles) the
  fast run aborted 145.2 ns in, after 29 tracked cycles. No typical or slow lock run has aborted.
  The lock deck stays on the trapezoidal rule.

  The cause lay in the loop deck's netlist. The saved fast deck of the sign-off lock run on main
  d5ba0e3 aborts deterministically at 37.1482 ns after 16,597 time points, and run again with the
  nodes of SAFF 14 saved it showed the last accepted steps. SAFFs 14 and 29 were still resolving
  about 20 ps after fref_tdc rose. The internal node qib of SAFF 14 rose slowly through its output
  inverter's threshold (0.28 to 0.41 V in one 2.5 ps step), and the output q14 swung from 0.747 to
  0.321 V within that step, after the inverter's Miller capacitance had pushed it 18 mV above the
  supply. q29 fell from 0.739 to 0.223 V in the same step. The next step failed at every size.
  The deck left every bit that the logic reads (q0 to q31 and count0 to count4) without its load,
  with no wire and no logic input, because the adc bridges into d_cosim take no charge. The tdc
  bench loads each q bit with its wire and the counter bench each count bit with a 2-fin
  inverter. An AC run of the SAFF's output inverter alone gave q a self-capacitance of 0.045 to
  0.096 fF over its whole range, so the bare q fell from 80 to 20 % in 1.3 ps (in a replay at a
  0.5 ps step), about half the maximum step, against 2.8 to 3.1 ps with its wire. From the state
  and the trapezoidal history that the last step left, no step of any size converged, while the
  same voltages started without that history ran through, and so did 0.5 ps steps. ngspice named
  no node, or in replays without XSPICE a quiet node early in the netlist (frefn, dlyn), which
  changed with unrelated edits.

  Each of the following runs made one change to the saved deck on one thread. A flop's data pin
  (0.6 fF) and the wire on every q and count bit passed the instant and ran to the deck's end at
  154.5 ns (70,372 time points in 47 minutes). The same load on q14 and q29 alone passed the
  instant (stopped at 39.2 ns). The same load on every bit but q14 and q29 aborted at exactly
  37.1482 ns after the same 16,597 time points. A wire on fref, the one local net of the reference
  path without one, aborted the same way. Windowed replays of the failing edge (the logic's
  outputs as recorded sources, no XSPICE device, trtol 1, started from the recorded node voltages
  seven points before) aborted with the bare q nets and ran through with the wire (0.15 fF) on q14
  alone or on q29 alone, or 30 aF on both, but not with 1 aF on both or a wire on every other bit.
  The whole replay from time zero without XSPICE aborted at the same edge, so the cosimulation
  is not needed for the failure. The closed-loop, power and startup decks now load each such bit
  with a flop's data pin (0.56 fF in the kit's typical sequential library) over its wire
  (``ostrel/top.py``, ``logic_inputs``).

  With that load and the start codes measured at the loop's step over 32 periods, the lock bench
  ran to its end at every corner (``signoff sim`` on commit 98afec1, 32 tracked cycles, and on
  commit 8c4c302, 35). No run aborted. Outside CI the fast run was made from two other start
  phases on commit 8c4c302: with the start step put on the other side of the setpoint, and with a
  56 ps start target in place of 66 ps. Both ran to their end without an abort. The start on the
  other side began 61.7 ps from the setpoint and held 0.736 steps, the 56 ps target began 60.1 ps
  away and held 0.569 steps, with no count error and the model within 7.5 and 7.9 %. Moving the
  reference's first edge 50 and 150 ps later changed only the time grid of the 32-cycle fast run
  (70,842 and 70,880 time points against 70,823) and not its figures, because the logic aligns to
  the reference and the bench steps it to the same start, so those runs are not counted as other
  start phases.

Held window at fast
  With 32 tracked cycles the fast run held 2.289 steps of 6.30 ps and missed lock_corners, while
  from cycle 10 on it stayed within 1.4 steps. The fast start is 70.2 ps (the decoded setpoint lies
  4 ps from the tap arrival that the bench steps to), and the type I pull-in closes about 0.24 of
  the error a cycle after two cycles of delay, so the error came within two steps only at cycle 9
  and the held window, the last 25 of 32, began at 14.4 ps. The model from the same start gave
  1.97 steps and agreed within 6 %, so the cause is the window, not the loop. The run now tracks 35
  cycles, as the plan's pull-in plus 25 held, which costs about 3 minutes a corner: 0.778 steps at
  typical, 0.578 at slow and 0.946 at fast (``signoff sim`` on commit 8c4c302).

Short benches past their time-out
  In the whole sign-off run on commit fad4399 the fast lock run did not abort early, as it had in
  the run before, and the lock runs tracked 35 cycles, so the three lock runs held six cores at
  raised priority for 77 to 84 minutes. The other 26 runs and the tests shared what was left: the
  dco runs took 66 to 76 minutes of their 80, the power run 85 of 120, the model runs 52 to 62 of
  80, and the tdc run at fast and 0 C, which runs its sweeps side by side and then its retimer runs,
  passed its 60-minute time-out during the retimer run at FCW 16. The whole run took 5,232 s. The
  time-outs stay as they are. The lock changes of that commit were taken back, so the next run
  loads the machine as the one before it. The whole run on commit 4e57055, whose fast lock run
  aborted 37.1 ns in, took 4,736 s (79 minutes), with 2,798 s of its 3,600 s time-out
  (fast_temp_0) for the slowest tdc run. The cause was the oversubscribed machine, not the
  benches' own work: with one core a run the slowest tdc run took 256 s (Sign-off on its
  machine).

Sign-off on its machine
  signoff hands each command run one core of ``-j`` and starts the runs in the order of the locked
  rows, which list the lock rows first. Until commit d5ba0e3 ``.ci/run`` started 19 runs at once
  on 8 cores beside the tests, the lock runs took two ngspice threads each at raised priority, and
  the counter and dither benches ran two simulations at a time. The load average stayed at 20 to
  23, the tests took 18 minutes, and 12 of 32 runs took more than half their minutes. On the
  typical loop deck cut at 12 ns (4,964 time points) one thread took 55 ms a step alone and 55 to
  60 ms with eight such runs on the 8 cores, and two threads 39 ms, so contention costs under
  10 % and a sign-off's wall time is its total work over the cores: about 190 core-minutes for
  the three lock runs and 250 for the rest. ``.ci/run`` now runs the tests first (80 s alone) and
  then ``signoff run -j $(nproc)``. Every ngspice run has one thread, no bench starts simulations
  side by side, and the lock bench keeps the default priority. The three lock runs take their
  cores first and set the wall time, and the other runs share the remaining five cores.
  ``.ci/run`` prints each run's wall time against half its minutes and the lock runs' time a step.
  On a clean clone of commit d6c3a1f the whole of ``.ci/run`` took 2,921 s (49 minutes). The
  tests took 76 s, the 26 short runs were done within the first 20 minutes (dco 4 to 5 minutes a
  run, tdc 3 to 4, model 3 to 4, power 11, logic 1), and the lock runs took 30.7 to 33.7 ms a step
  and 40 to 47 minutes each. The short benches' work, which seemed about 250 core-minutes when
  every run started at once, is about 100 core-minutes on one core a run.

Lock steps slower in the run on commit 21705ea
  The whole of ``.ci/run`` on a clean clone of commit 21705ea took 4,198 s, against 2,921 and
  3,144 s in the two runs before. The lock runs took the same number of steps as before (76,378 at
  fast, 70,332 at slow, 72,869 at typical) but 40.8 to 48.9 ms a step against 30.7 to 36.9, and
  the fast run 4,064 s of its 6,000-second half limit. The circuit gained 16 devices in the
  reference buffer, about 1 % of the deck. For its first 9 minutes the run shared the machine with
  a lock run started outside it; the rest of the cause was not isolated. The run stays under its
  80 minutes, with every run under half its minutes.

Run time against the specification's split form
  The specification aims CI at 30 minutes and allows two runs in place of a whole-loop run that
  takes over 30 minutes a corner: a settling run with a behavioural oscillator and dividers, then
  ten reference cycles on transistors started in lock. The whole-loop run is 70,000 to 76,000
  steps of 2.5 ps or less (the logic aligns about seven reference cycles after reset, then 35
  tracked cycles) at 31 to 34 ms a step on one thread, 36 to 43 minutes a corner. The split form saves
  little of that. The TDC stays on transistors through the settling run, and its 32 SAFFs hold 960
  of the loop's 1,600 devices, so that run costs about 60 % of the whole loop a step, over the same
  cycles and with the same step, which the delay line sets because it always holds an edge in
  flight. The ten cycles on transistors cannot start from the settled state, because d_cosim keeps
  no state between runs, so they need the start-up to alignment as well, about 17 cycles or 40 %
  of the whole run. Together that is about the whole run's cost, so the loop is signed off as one
  whole run a corner, and CI takes about 50 minutes, set by the lock runs.

  The lock bench now starts with the shortest preset wait, so the logic aligns two cycles after
  the preset load and five reference edges precede the first tracked one instead of seven. At
  typical (``signoff sim`` with the logic and bench of commit 3a33078, one thread, other runs
  sharing the machine) the run took 69,351 steps against 72,869 in the run of 21705ea, 2,427 s at
  35.0 ms a step, and 46 minutes for the whole bench. It held 0.567 steps from a 70.82 ps start,
  with no count error and the model within 9.139 %. The remaining five edges are the reset
  synchroniser's two, the preset load and the two-cycle wait.

Gear moves the ring's period
  Measured with gear at the loop's 2.5 ps step over 20 periods, 5 GHz lies 2 to 3 fine codes from
  where the trapezoidal rule puts it (fine code 16 against 18 at typical, 21 in medium code 5
  against 9 in medium code 6 at slow, 12 against 15 at fast; `scripts/start_codes.py` on commit
  0804799). With gear the ring runs slower by 0.12 to 0.14 %, so start codes must be
  measured with the loop deck's own method as well as its step, and the start-code table records
  the method with the step and the number of periods.

Retimer decision in the model bench
  The model's loop counted at the level-0 SAFF clock edge, while the tdc bench measures the
  retimer's decision 6.6 to 16.3 ps earlier. Measured in the model bench with the tdc bench's
  sweep and retimer deck at 0 C and 100 C, the decision took 235 s at typical (sweep 102 s,
  retimer runs 45 and 88 s), more than the cut of the kicks saved. The retimer deck without the
  line gives the decision alone: the tdc is left out and its SAFF clock inputs stand on fref_tdc
  as gate fins, as in the dither deck, since the retimer sees only fref_b and ckv_c and the
  decision is taken against the fref_tdc edge. A run takes 5 to 8 s. The bench measures the
  decision at 0 C, the corner's temperature and 100 C in windows of 16 ps, the first placed from
  the typical corner's delays at 0 C and each later one from the delay that the run before
  measured.

  ======= ===== ============== ============ ===============
  Corner  Temp  tdc bench      Full deck    Deck without
          (C)   (6b564ed, ps)  (ps)         the line (ps)
  ======= ===== ============== ============ ===============
  typical 0     -12.02         -12.02       -12.16
  typical 100   -11.18         -10.40       -10.50
  slow    0     -16.33                      -17.52
  slow    100   -16.30                      -16.48
  fast    0     -7.58                       -6.64
  fast    100   -6.65                       -6.49
  ======= ===== ============== ============ ===============

  A window of points 2 ps apart places the decision within 1 ps of its bracket, and two windows
  placed differently can read up to 2 ps apart, as the full deck at typical and 100 C shows. The
  deck without the line was compared with the full deck at typical only. In the model alone, with
  the recorded fits, noise and decisions of every corner, the logic controller's cold start, ramp,
  estimates and settled gain ratio, the transfer at FCW 20 and the lock bench's phase step from 66
  and 90 ps either side came out the same at the measured decision as at the level-0 SAFF clock
  edge. The lock and mismatch benches measure no decision and keep counting at that edge. The loop
  equations' ramp at slow, which gives only the ramp's terms, peaked at 35.7 ps at the measured
  decision against 12.8 ps at the edge (see Search count in the loop equations).

Search count in the loop equations
  With the retimer deciding 16 ps ahead of the SAFF clock edge at slow, about two TDC steps, the
  held count and the word place a falling edge in that gap on opposite sides. The logic's band
  search covers this with the rule of Count near the retimer's edge in a band search, but the
  loop equations' search took the count on every sample, so a rate window that began or ended
  in the gap read one cycle more or less. At slow and FCW 20 the search then seeded the node
  ratios at 13.53, 13.88 and 12.64 fine codes against 13.78, 14.49 and 13.55 at the edge, and a
  spill with node c's ratio 7 % low held the phase error near 30 ps for about 170 cycles. The
  fault lies in the model code, not in the loop. The equations' search now takes, for a
  sample within the guard of the falling edge, the integer part nearest the previous sample plus
  the rate of the last pair of clear samples, as the logic does. On the recorded slow fits,
  noise and decisions (``scripts/ramp_terms.py`` and a run of the same ramps without noise), the
  equations' ramp then peaked at 12.29 ps at FCW 16 and 12.75 ps at FCW 20 at both the measured
  decision and the edge. Without noise the peaks were 7.90 ps at FCW 16 at both, and 9.36 ps
  against 9.64 ps at FCW 20. The logic controller's figures do not use this code.

Model bench time
  The planted fault of the fine units reruns the model bench at typical, which took 926 s in the
  sign-off run on commit 9cf5039. The kick transient now holds 40 kicks (Kicks a node for the
  ISF), the fit's line decks give each edge 600 ps in place of 1 ns, and the retimer's decision
  costs about 20 s (Retimer decision in the model bench). The bench prints the ring's noise
  estimate's time apart (``model_ring_noise_s``). Both runs were ``signoff sim`` of the model
  bench at typical on this machine beside other runs, before on commit 17b8cdd and after on
  commit 2e1cf5b. The DCO fit did not change, so its 202 and 179 s show the spread from the load.

  ===================== ========== =========
  Part                  Before (s) After (s)
  ===================== ========== =========
  DCO fit               202        179
  TDC fit               173        130
  Retimer decision                 21
  Ring and TDC noise    429        262
  Loop                  55         53
  Transfer              26         26
  Jitter                7          7
  Bench                 895        680
  ===================== ========== =========

  The jitter read 2.061 and 2.053 ps, the bandwidth 5.084 and 5.096 MHz, the peaking 0.977 and
  0.981 dB and the ramp's peak 12.67 and 13.20 ps. A second run on commit d591e4d, which changes
  no figure, gave the same figures in 634 s (fits 271 s, ring noise 202 s). The bench is still
  over 10 minutes.
  The rest is the fits (about 310 s), the kick transient (about 185 s), the TDC's noise transient
  and the loop's compilation by numba (about 27 s for the logic's controller, on every run).

  Three more cuts leave every row's measurement as it was:

  - The ring noise estimate starts from the DCO fit's running state instead of settling the
    stopped and running ring again (two runs, about 10 s).
  - The kick transient leaves out the four larger check kicks, whose linearity no row reads (10
    of 115 cycles, about 16 s). Run outside the bench at typical, the ring's thermal and flicker
    terms came out the same to five digits with and without them (979.47 Hz and 5.938e8 Hz^2).
  - The loop equations' ramp terms, which no row reads, left the bench for
    ``scripts/ramp_terms.py``. The loop part, which then no longer compiles the equations, took
    40 s against 51 s.

  The numba functions of the bench are compiled once each, apart from small helpers called with
  constant codes. The logic's controller is a jitclass, which numba cannot cache.

  ``signoff sim`` of the model bench at typical on commit aac3be6 took 671 s of wall time beside
  other runs, among them this branch's loop tests, and the bench's parts add to 667 s. Every part that did not change ran slower than in the run on d591e4d (TDC fit 112
  against 105 s, TDC noise 68 against 54 s, transfer 32 against 26 s), so the cuts do not show in
  the total, which is still over 9 minutes.

  ===================== =========
  Part                  Time (s)
  ===================== =========
  DCO fit               177
  TDC fit               112
  Retimer decision      23
  Ring noise            208
  TDC noise             68
  Loop                  40
  Transfer              32
  Jitter                8
  ===================== =========

  The jitter read 2.052 ps against 2.053 ps, the bandwidth 5.103 against 5.096 MHz, the peaking
  0.970 against 0.981 dB and the ramp's peak 12.40 against 13.20 ps. The ring's terms moved by
  less than 0.001 dB, and the seeded noise then takes the loop along another path. On the
  recorded typical fits, the ring's noise scaled by 1.0001 and 0.9999 moved the ramp's peak at
  FCW 20 from 13.40 to 12.48 and 12.36 ps, so its resolution is about 1 ps.

  The sign-off needs the fault's rerun well under 10 minutes, so the bench takes these cuts.
  None of them changes what a row judges by more than its resolution:

  - The kick transient holds 24 kicks in place of 36 (8 kicks a node, Kicks a node for the ISF),
    67.5 cycles in place of 97.5 at 200 steps a cycle, 13,500 steps in place of 19,500. It took
    173 s against 208 s in the runs below, under a heavier load, so about 60 s at equal load. The
    jitter moved from 2.053 to 2.039 ps.
  - Away from the corner's temperature the mid-scale code run of each reference band is also
    that band's spot run, and at the corner's temperature band b's mid-scale short run is the
    band run already made when band b lies on the even bands. Both are one-period runs at the
    capped 3.5 ps step from the same state, so the fit is the same, and the bench makes 58 DCO
    runs in place of 63, about 17 s. The recorded typical fits in ``tests/cases/model_fits.json``
    and this bench's DCO fit agree to every printed digit.
  - The TDC fit at the corner's temperature takes the line's edges from the TDC noise transient
    in place of its own line deck (35 to 40 s). The TDC noise now runs ahead of the TDC fit, and
    the bench prints its time apart (``model_tdc_noise_s``), still counted in ``model_noise_s``
    and no longer in ``model_fit_s``. That transient's 0.5 ps step puts the mean step
    at 7.650 ps against 7.658 ps from the line deck at 1 ps, and moves the decision delays by
    0.02 to 0.26 ps along the line.
  - The line, dither, retimer, sweep and TDC noise decks save only the vectors that they write.
    A typical line deck then took 30.6 s against 35.2 s on two otherwise idle cores, with the same
    output to the byte, and the dither deck's output was the same as well.

  Three cuts were tried and not made. A dither deck with 750 ps cycles gave level delays equal to
  0.1 fs but took 14.0 s against 15.4 s, since the idle steps cost little. A shunt of 1 Gohm on
  every node of the DCO's fixture made a units deck slower (27.9 s against 25.1 s). Sparse in
  place of KLU made no difference once the two runs swapped cores. In the loop part, numba's
compilation of ``simulate_logic`` and the logic's jitclasses took about 40 s of a first call of
``model_figures`` on the recorded typical model (57 s against 13 s for a second call in the same
process, one core under load), each function compiled once. NUMBA_OPT at 1 and 2 left the loop,
transfer and jitter parts at 86 to 89 s against 87 s, since the time goes into typing rather
than LLVM, so the default stays.

  Both runs were ``signoff sim`` of the model bench at typical under ``taskset`` on two cores,
  the two points side by side, with other runs on the machine (load average 8 to 9 before, 9 to
  14 after). Before is commit 3122c45 and after commit b121907, and the parts are those of the
  typical point.

  ===================== ========== =========
  Part                  Before (s) After (s)
  ===================== ========== =========
  DCO fit               270        275
  TDC fit               171        132
  Retimer decision      22         27
  Ring noise            230        198
  TDC noise             73         83
  Loop                  46         58
  Transfer              31         49
  Jitter                7          12
  Bench (wall)          854        838
  ===================== ========== =========

  The parts that did not change (retimer, loop, transfer and jitter) ran 27 to 67 % slower in
  the second run, so the cuts hardly show in its total, and the bench is still over 10 minutes
  on this machine under that load. The jitter read 2.053 and 2.039 ps, the bandwidth 5.079 and
  5.081 MHz, the peaking 0.978 and 0.971 dB, the ramp's peak 13.65 and 12.80 ps with no loss of
  lock or band search, and the cold start 2.612 and 2.600 us. What is left is ngspice work in the
  DCO fit (58 runs at about 20 ms a step under load), the kick transient, the TDC noise
  transient, the two line decks and the three dither decks, and the loop part in Python and
  numba.

  With the fine units' fault applied to a copy of commit e23499c, ``signoff sim`` of the model
  bench at typical took 680 s of wall time on the same two cores (DCO fit 219 s, TDC fit 114 s,
  retimer 23 s, ring noise 160 s, TDC noise 71 s, loop 45 s, transfer 38 s, jitter 8 s). The
  jitter row missed at 8.03 ps and the ramp's row at 24.48 ps, against 8.04 and 25.7 ps with the
  patch on commit a472e57 (Planted circuit faults).
