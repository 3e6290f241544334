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
  of a step. With 0.01 UI of random phase a cycle the estimate stays within 3 to 5 %. This is not
  fixed yet. The 45-cycle lock run is too short for the LMS (time constant about 4096 cycles) to
  move the estimate. The dithered TDC clock of the second review's first case is the planned fix.
  Once the sigma-delta held the frequency exact, the edge no longer parked on a boundary but
  wandered through the setpoint bin, where the error reads zero. In the model the one-code dither
  then shows only near the bin's edges, and the estimate falls to 0.05 to 0.7 of the true gain or
  to its floor at every corner, which leaves no normalised loop to judge.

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

Retimer decision close behind the lock phase at 5 GHz (open)
  In lock the reference edge meets the ckv_b rising edge's arrival at tap 4, 34 to 53 ps after the
  rise, and the retimer decides 5 to 11 ps ahead of the ckv_c fall, which comes half a period
  after the rise. At FCW 20 this leaves the decision only 36.4 ps after the lock phase at slow and
  100 C, against the 40 ps that review finding R6 asks for, while more than 135 ps remain on the
  early side. Doubled wire load doubles the setup and moves the lock phase 5 to 9 ps later, which
  leaves 16.2 ps at slow and 100 C. FCW 16 has a half period 25 ps longer and keeps 61 ps (41 ps
  with doubled wire load). The fix is to clock the retimer's flop about 50 ps later from a delay
  that tracks the line (for example a tap a few steps past the setpoint), so that its decision
  follows the lock phase and sits near the middle of the period. The counter bench's capture
  margin (R7) must be measured again after that change, because ckr moves with it.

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

Drift after the engage at slow (open)
  In the same run at slow the error crossed zero at cycle 8 and then drifted by about 0.9 ps a
  cycle, to 22 ps (2.21 steps of 10 ps) by cycle 29. That is a frequency error of about 1 MHz, or
  0.18 fine codes of 6.3 MHz, left after the engage. The normal integral moves 0.005 codes a cycle
  at a one-step error there, so it needs about 30 cycles to remove it. The preset's fraction is
  measured on the dco bench's fixture, whose loads differ from those of the closed loop, and the
  TDC reads the type I loop's static error only to the nearest step when the proportional term
  moves into the integral. Not fixed yet.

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
  search at typical and slow. The lock bench raises its own priority and ``.ci/run`` starts every
  run of the sign-off at once, so that the lock runs, which set CI's time, have their cores from
  the start. The bench's time-out is 200 minutes.

Loop model
----------

Period estimate at the fast corner
  At fast one period is 31.7 TDC steps against 32 taps, so a whole period is almost never visible
  in the word. In the model the duty ratio then never reaches its 63 learned samples, the
  half-period path never turns on, and the period estimate keeps its seed (40 % off when seeded
  40 % off). Not fixed yet.

Spill error in the ramp
  The model's ramp peak is set by the spill of the integral into the medium bank. A medium unit is
  worth about 1.6 % more a code as the frequency rises, and node b's unit is about 4.6 % larger
  than those of nodes a and c at typical, so a ratio fixed at its band-search value is off by up to
  several percent as the medium code walks across the ramp. The plan's correction of the ratio
  after each spill is not built yet. Measured at mid-scale the ratio seed was 4 to 6 % off, so the
  model's search measures it within three codes of the chosen medium code.

Count against the first SAFF
  If the counter counted at the ring node itself, a falling edge within about 17 ps before the
  reference edge put the held count one UI off, and the band search's gain seed came out 38 % wrong
  at slow with doubled wire loads. The model takes the count as the first SAFF sees the edge, which
  is what a zero COUNT_OFFSET in the logic assumes. The lock bench's count rows check it on
  transistors at FCW 20 only.

Count above 32 cycles a reference
  In the logic bench at the fast corner the behavioural ring, which takes the largest coarse step
  at every code, ran at 8.07 GHz on the search's trial at coarse 24. The 5-bit count then wraps,
  the search reads the band as slow and walks to the fastest band, and calibration fails. The
  transistor ring's middle band is about 5.9 GHz at fast, but its fastest band reaches 12.2 GHz,
  and the logic has no guard against a rate above 32 cycles a reference. Not fixed yet.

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

Power window past the end of the run
  The standby window ended exactly at the stop time and was rejected. The run now goes 0.2 ns past
  the window.
