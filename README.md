# Ostrel

Ostrel is an integer-N all-digital PLL IP that makes a 4.0 to 5.0 GHz core clock from a 250 MHz
reference, for the ASAP7 predictive FinFET models at 0.7 V and 0 to 100 C. A three-stage ring DCO
with switched capacitor banks, a TSPC counter, an inverter delay-line TDC sampled by
sense-amplifier flip-flops, a retimer and a clock buffer are transistor circuits in ngspice. The
loop logic is synthesisable SystemVerilog. It measures the DCO period in TDC steps and the DCO's
gain per fine code while locked, and rescales the phase error and the loop gains with them, so the
loop bandwidth holds as delay moves with corner, temperature and supply.

## Block diagram

```
                   fref_tdc  +-------------------+ tdc_q[31:0]
          +--------+-------->| tdc               |--------------------+
  fref -->| refbuf |         | tdc_line + saff   |<-- ckv_b           |
          +--------+ fref_b  +-------------------+                    v
           ^ ref_en  |       +---------+   ckr     +----------------------------+
           |         +------>| retimer |-----+---->| ostrel_ctrl (SystemVerilog)|
           |                 +---------+     |     | decode, phase detector,    |
           |                   ^ ckv_c       v     | normaliser, PI filter,     |
           |                 +-----------------+   | sequencer                  |
           |                 | counter + hold  |-->|                            |
           |                 +-----------------+   +----------------------------+
           |                   ^ ckv_c   count[4:0]   |  en, bypass   | coarse,
           +-------------------|----------------------+  ref_en       | medium, fine
          +--------------------+----------------------+               |
          | dco: ring, banks, stop device, buffers    |<--------------+
          | ckv_b, ckv_c from one ring node           |--ckv_a--> clkbuf --> clk_out (100 fF)
          +-------------------------------------------+
```

## Results

Figures are from the whole sign-off run (`signoff run -j 8 signoff/ostrel.toml` in `.ci/run`) on
a clean clone of commit d6c3a1f, except where a row names another run. Transistor figures come from
the schematic with estimated wire loads, since no layout of the analog blocks exists. Model
figures come from the loop model (`ostrel/model`), fitted in the same run from block simulations
at the row's corner. The worst value over the corners and temperatures that the row asks for is
given.

| Row | Limit | Figure | Where | Source |
|---|---|---|---|---|
| DCO lowest frequency (dco_low_end) | at most 3.9 GHz | 3.6615 GHz | fast, 0 C | transistors |
| DCO highest frequency (dco_high_end) | at least 5.1 GHz | 5.5645 GHz | slow, 100 C | transistors |
| Least coarse band overlap (dco_band_overlap) | at least 0 MHz | 648.93 MHz | slow, 100 C | transistors |
| TDC mean step (tdc_step) | at most 15 ps | 10.002 ps | slow, 100 C | transistors |
| TDC range (tdc_range) | at least 140 ps | 201.62 ps | fast, 0 C | transistors |
| TDC step, doubled wire load (stretch) | at most 15 ps | 11.594 ps | slow, 100 C | transistors |
| TDC range, doubled wire load (stretch) | at least 140 ps | 226.96 ps | fast, 0 C | transistors |
| Retimer margin in lock, FCW 16 (reported) | at least 40 ps (review R6) | 62.4 ps | slow, 100 C | transistors |
| Retimer margin in lock, FCW 20 (reported) | at least 40 ps (review R6) | 37.4 ps, unmet | slow, 100 C | transistors |
| Retimer margin, doubled wire load (reported) | at least 40 ps (review R6) | 17.2 ps at FCW 20 and 42.3 ps at FCW 16, unmet | slow, 100 C | transistors |
| Active power at 5 GHz (active_power) | at most 32 mW | 1.063 mW | typical | transistors |
| Standby power (reported) | | 4.362 uW (the SAFF clock dither keeps switching while the reference runs) | typical | transistors |
| Start error of the closed-loop run (lock_start_typical, lock_start_corners) | at least 50 ps | 60.2, 58.44, 70.37 ps | typical, slow, fast | transistors |
| Peak error, last 25 of 35 cycles (lock_typical) | at most 2 steps | 0.778 steps | typical | transistors |
| Peak error, last 25 of 35 cycles (lock_corners) | at most 2 steps | 0.946 steps at fast (typical 0.778, slow 0.578) | every corner | transistors |
| Count errors once locked (lock_count) | 0 | 0, 0, 0 (the hold register read at each falling edge of ckr) | typical, slow, fast | transistors |
| Model against transistors (agreement) | at most 20 % | 10.91 %, 15.39 %, 6.051 % | typical, slow, fast | model and transistors |
| Bandwidth (bandwidth, bandwidth_2x_wire) | 4 to 6 MHz | 5.04 to 5.11 MHz, 2x wire 5.09 and 5.14 MHz at typical and slow, no value at fast | every corner | model |
| Peaking (peaking, peaking_2x_wire) | at most 1.5 dB | 0.936 to 0.945 dB, 2x wire 0.939 and 0.932 dB, no value at fast | every corner | model |
| Phase margin (reported) | | 73.1 degrees | every corner | model |
| Ramp, losses of lock (ramp_lock_losses) | 0 | 0, 0, 0 | typical, slow, fast | model |
| Ramp, band searches (ramp_band_searches) | 0 | 0, 0, 0 | typical, slow, fast | model |
| Ramp, peak phase error (ramp_phase_error) | at most 20 ps | 12.96, 15.59, 12.21 ps | typical, slow, fast | model |
| Cold start with band search (cold_start, stretch) | at most 5 us | 1.128, 1.1, 1.176 us | typical, slow, fast | model |
| Logic cases (logic_cases) | at least 7 | 56 | Icarus and Verilator | RTL |
| Failed logic checks (logic_failures) | 0 | 0 | | RTL |
| Unknown outputs after reset (logic_reset) | 0 | 0 | Icarus | RTL |

The closed-loop run is the whole loop on transistors (1,600 devices) with the logic acting through
d_cosim. It starts from preset codes and a fractional fine code measured at its own corner, and a
reference phase step puts the start about 60 ps from the setpoint. The logic pulls the phase in as
type I at twice alpha and engages the integral once the error has stayed within two TDC steps for
8 cycles. The SAFF clock dither runs in the loop with the logic's levels once the integral is
engaged; the logic subtracts it from each reading, so the bench takes the phase error at the SAFF
clock edge with every level at zero (the buffer's edge plus the delay measured before the dither
starts). The run tracks 35 reference cycles, because from the fast corner's 70 ps start the type I
pull-in needs 9 cycles to come within two steps, and the rows judge the last 25. In this run the
error over the last 25 cycles stayed within 0.778 steps of 7.66 ps at typical, 0.578 steps of 10 ps
at slow and 0.946 steps of 6.30 ps at fast, from start errors of 60.2, 58.44 and 70.37 ps. The
stages fitted in the loop at 0.936 to 1.063 steps. The count row reads the hold register's five
bits at each falling edge of ckr, where the logic reads them, and the count advanced by exactly
the control word modulo 32 in every judged cycle at every corner.

The fast run used to abort with a time step too small near a reference edge, 37.1 ns in on the
code of commit d5ba0e3. The cause was in the loop deck: every bit that the logic reads (the 32
SAFF outputs and the 5 count bits) drove no load, because d_cosim's bridges take no charge, so a
SAFF output that resolved late swung half the supply within one time step and no next step
converged. Each such bit now drives a flop's data pin over its wire, as the tdc and counter
benches load them. The saved deck with that one change ran to its end, the same load on the two
late SAFFs alone passed the failing edge, and the load on every other bit did not. Outside CI the
fast run also ran to its end from two other start phases (design notes, "Fast lock run aborts at
a SAFF clock edge"). `doc/plots/lock_typical.png`, `lock_slow.png` and `lock_fast.png` show the
three transients of this run beside the model's from the same start.

The lock bench runs the loop model from its own start: a DCO fit that holds near the bench's
measured codes (the two fine codes around 5 GHz and one medium step), the TDC's tap delays from
the same line deck that gives the step, the duty cycle of the run, the same preset, seeds and
alignment edge, and the same reference step at the first acquisition edge. Agreement is the RMS
difference of the two trajectories over the 35 tracked cycles, over the transistors' RMS. It
came to 10.91 % at typical, 15.39 % at slow and 6.051 % at fast. The start codes are measured at
the loop deck's own 2.5 ps step over 32 periods, a whole counter cycle, because the ring's period
moves by about 500 ppm between a 3.5 and a 2.5 ps step and successive periods alternate. Measured
at a 3.5 ps step over three periods, as before commit 609c8c8, the seeded fine step was 12 % low
at typical and 5 GHz lay 2.2 MHz from the preset, and the model agreed only within 50.2 % and
77.1 % (sign-off run on commit 4e57055). The model's controller is checked against the logic on the recorded words of the three
lock runs of commit 24ec15b (`tests/logic/test_twin.py`): the same states and codes, fine codes
within one code with the same running sum; on the fast run the logic engages two cycles later,
because its settle band is one least significant bit short of two steps, which stays a listed miss.

`.ci/run` runs the tests first (399 passed in 76 s) and then `signoff run -j 8`, which hands each
run one core and starts the three lock runs first. Every ngspice run has one thread, and no bench
runs simulations side by side. In this run each lock run took 35 tracked cycles at a 2.5 ps
maximum step with KLU: 72,879 steps in 2,352 s at typical (32.3 ms a step), 70,332 in 2,162 s at
slow (30.7 ms) and 76,331 in 2,571 s at fast (33.7 ms), and the whole bench 2,408 to 2,815 s of
its 6,000-second half limit. The other 26 runs shared the remaining five cores and were done
within the first 20 minutes: dco 237 to 288 s of 2,400, tdc 179 to 256 s of 1,800, model 166 to
217 s of 2,400, power 665 s of 3,600 and logic 68 s of 900. The whole of `.ci/run` took 2,921 s
(49 minutes) on 8 cores. A second whole run, on a clean clone of commit 553f436, gave the same
figures in 3,144 s, with the lock runs at 33.7 to 36.9 ms a step. When the sign-off started 19 runs at once beside the tests, as on
commit 4e57055, the same work took 4,736 s and most short runs more than half their minutes.

The retimer and the first SAFF decide separately on which side of a DCO edge the reference fell, so
the tdc bench measures how far the retimer's decision lies from the reference edge in lock. Its
retimer runs hold the refbuf, the TDC with its SAFFs, the retimer and the counter's clock input on
transistors, with ckv_b and ckv_c driven by the decode sweep's stand-ins for the node buffers at
exactly 4.0 and 5.0 GHz (FCW 16 and 20). In lock the control word fixes the period, and the ring's
duty cycle is within 0.5 % of half at both frequencies and every corner, which moves a ckv_c fall
by at most 1.3 ps. The reference edge is the rise of fref_tdc, which in lock meets the ckv_b rising
edge's arrival at tap 4. The decision boundary is the time by which fref_tdc precedes a ckv_c fall, below
which ckr moves to the next fall. It is found to 2 ps by reference edges whose advance steps across
it, in a window placed by a coarse bracket from the decode sweep's own ckr. The margin is the
smaller of the distances from the lock phase to the boundary on the late side and, a period away,
on the early side. It includes the skew between fref_b and fref_tdc and leaves out the loop's own
wander about the setpoint.

The figures come from `signoff sim` of the tdc bench at each corner, on commit c02364f at typical
and 697ea88 at slow and fast, which differ only in where the first window is centred, and the
sign-off run on commit 5762d9c gave the same figures within 0.1 ps. At FCW 20 the
late side sets the margin everywhere: 53.7 and 49.6 ps at typical (0 and 100 C), 41.3 and 36.4 ps
at slow and 61.4 and 57.2 ps at fast. At FCW 16 the half period is 25 ps longer and the margins are
25 ps larger (74.6 to 86.5 ps at typical and fast, 61.3 ps at slow and 100 C). With doubled wire
load the retimer's setup roughly doubles and the lock phase moves 5 to 9 ps later, so FCW 20 falls
to 33.9 ps at typical and 16.2 ps at slow (the design notes give the cause and the fix under
Counter and retimer). Fast keeps 47.5 ps with doubled wire load. The retimer runs add 4 to 6
minutes to each run of the tdc bench. With two runs at once on a shared machine a run took 4.5 to
5.0 minutes before and 10.0 to 11.6 minutes after at typical, and 9.0 to 12.0 minutes at every
corner.

The active power is that of the analog blocks on transistors at 5.004 GHz with the reference
running and the 100 fF clock-tree load, averaged over 4 reference cycles. The logic is not
included, because it is not simulated on transistors and its flow, which will report its power,
is not built yet.

The loop gains come from the sampled loop with a delay of two reference cycles. The calculator
in `ostrel/loop.py` gives 4.98 MHz and 0.95 dB of peaking with exact estimates, 4.47 to 5.52 MHz
over a 10 % gain error, and 12.5 MHz with 65 degrees of margin in the wide gear. The model's own
step response gives the same bandwidth within 3 % with exact estimates (`tests/test_model_loop.py`).

The model bench fits the DCO from runs at 0 C, 100 C and the corner's temperature (every other
band at the corner's temperature and a few at the others, the rest interpolated; each medium unit
on its own ring node; the fine step; the duty cycle) and the TDC from the tap delays of the line.
Its controller is a floating-point twin of the logic, with the logic's ratio correction after each
spill, its duty ratio and period learned in band search, and the SAFF clock dither. The dither's
stages span 0.956, 0.975 and 1.056 mean TDC steps of the fitted line in even levels, the least,
a middle and the greatest stage sizes that the dither bench fitted over every corner and
temperature, because running the dither deck would add minutes to every corner. In the sign-off
run on commit 5762d9c, without the dither, it gave no normalised loop figures at any corner: the
fine-gain LMS does not settle in a noiseless lock, where the edge wanders through the setpoint
bin and the estimate falls to 0.02 to 0.03 of the true gain. With the dither the gain estimate
comes within 2.5 % of the truth at typical and slow in about 12,000 cycles and then wanders by
about 2 % rms, so an estimate counts as settled when the last quarter of its run stays within its
budget, and the loop is also given at the least and greatest gain of that quarter.

The sign-off run on commit d6c3a1f gave these model figures, the same as the run on commit
4e57055, because neither the blocks that the model bench fits nor the model changed between them
(the wire-doubled runs in parentheses):

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Bandwidth (MHz) | 5.109 (5.085) | 5.087 (5.140) | 5.038 (no value) |
| Bandwidth over the last quarter (MHz) | 4.922 to 5.283 | 4.973 to 5.185 | 4.866 to 5.237 |
| Peaking (dB) | 0.936 (0.939) | 0.939 (0.932) | 0.945 (no value) |
| Phase margin (degrees) | 73.1 | 73.1 | 73.1 |
| Gain estimate error (%) | -2.13 | -1.95 | -29.3 |
| Period estimate error (%) | -0.20 | 0.02 | 40.0 |
| Ramp peak phase error (ps) | 12.96 (13.13) | 15.59 (14.38) | 12.21 (10.45) |
| Ramp losses of lock, band searches | 0, 0 | 0, 0 | 0, 0 |
| Cold start (us) | 1.128 (1.12) | 1.1 (1.084) | 1.176 (1.176) |

At fast a preset start runs no search, so the period estimate keeps its 40 % seed. The LMS reads
the phase step in units of that period, so its gain estimate comes out low by the same factor
and the loop gain stays within 0.5 % of the design. With doubled wire load at fast the gain
estimate wandered between 0.686 and 0.816 of the truth over the last quarter, wider than its
budget, so that run gives no loop figures. The ramp at slow peaked at 27.7 ps while band
search seeded one ratio for all three ring nodes, because the first spill on node c took a ratio
4.4 % above that node's own. Band search now measures a one-code medium step on each node next
to the chosen code and seeds each node's ratio from it, and the slow ramp peaks at 15.59 ps. Wake and jitter are not built, so `signoff sim` still reports
those rows as not measured. In the sign-off run on commit d6c3a1f, with one core a run, the fit
took 167 to 191 s at the three corners (model_fit_s), against 36 to 40 minutes when the sign-off
started every run at once (commit c6960e5). `doc/plots/ramp_slow.png` shows the slow corner's ramp at FCW 20, the
worst (model fitted in the sign-off run on commit 4e57055).

The fine-gain LMS needs a TDC whose mean reading is linear in phase, which a noiseless lock does
not give: the edge parks in the setpoint bin, where the error reads zero. The design delays the
SAFF clock by a subtractive dither of three stages in series, each of 8 levels spanning about one
TDC step and driven by its own three bits of a PRBS23, changed while the reference is low. The
logic estimates each stage's size in steps by correlation with its levels and subtracts it. A
single stage, as first planned, still biased the gain by 16 to 22 % in the model when its size was
20 % off one step, because only the span sets how linear the mean reading is. Each part was built
and checked on its own, and the delay is now joined in the transistor loop:

| Part | Where | Checked by | Figure |
|---|---|---|---|
| Model | `ostrel/model/loop.py`, option CLOCK_DITHER | `tests/test_model_normaliser.py`, sign-off fits of commit 24ec15b, stages 0.8, 1.2 and 0.8 steps, seeds 40 % off either way, FCW 16 and 20 | gain within 4.2 %, period within 0.6 %, ratio within 1.9 %, stage sizes within 4.2 % (model) |
| Logic | `rtl/clock_dither.sv`, enabled by saff_dither_en | `tests/logic/test_normaliser.py` on Verilator around the harness ring with a behavioural delay of the same stages, slow and fast figures | gain 1.6 to 4.2 % low, stage sizes within 2.6 % (RTL) |
| Delay | `circuits/saff_dither.sp`, note in `doc/saff_dither.rst` | dither bench (`benches/dither.py`, no rows yet), every corner at 0 C, 100 C and its own temperature | stages of 0.956 to 1.056 TDC steps, levels monotonic, worst level spread 7.6 %, 51 to 90 ps of delay at mid code (transistors, `signoff sim`) |

The delay block sits in the analog top ahead of the TDC clock gate, the retimer branch and the
enable latch, and the lock bench runs it with the logic's levels (SAFF clock dither,
Integration); the model bench includes it too. The
ratio correction after each spill (one ratio a ring node, measured from the integral one and two
windows of 512 cycles after each spill) is in the logic and is a term of the model bench.

The logic bench (`benches/logic.py`) runs the cocotb cases of `tests/logic/test_search.py` on
Icarus and on Verilator, the normaliser cases of `tests/logic/test_normaliser.py` on Verilator, and
the reset test on Icarus, which fails on any unknown output. The cases close the loop around the
linear ring of `tests/logic/harness.py`, which takes the fine, medium and coarse steps, the duty
cycle, the span and the TDC step that the dco and tdc benches measured at the slow corner (100 C)
and the fast corner (0 C), held in `tests/cases/corner_figures.json` and written by
`tests/cases/make_corner_figures.py`, with a behavioural SAFF clock delay and a medium unit a
ring node for the normaliser cases. It does not close the loop around the loop model yet. In the
sign-off run 56 cases ran with 0 failures and no unknown output after reset. The band
search unwraps the count of a trial above 32 cycles a reference (the transistor ring reaches
12.2 GHz in its fastest band at fast), measures the medium-to-fine ratio of each ring node from one-code
medium steps next to the chosen code, and a true slip while tracking realigns the integer part.

Only the sign-off tool's verdict signs a figure off. Rows that are not met yet, and parts of the
specification that are not built yet, are listed in `signoff/pending` with their reasons, and CI
prints that list.

## Running

The project needs the `signoff` command, the project's sign-off tool, on the PATH, with ngspice 45,
Icarus Verilog, Verilator, Yosys and the ASAP7 kit in `$PDK_ROOT`. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off.

On a fresh machine, these two commands set up the Python environment and the cosimulation library,
then run the tests and the whole sign-off:

```
make test
make signoff
```

`make signoff` hands each run one core (`-j` with the machine's cores), and every ngspice run has
one thread. `make bench BENCH=dco CORNER=slow` runs one bench at one corner while designing.
`bash .ci/run` is what CI runs: it installs what it needs, builds from source, runs the tests and
then the whole sign-off, prints `signoff/pending`, each run's wall time against half its minutes
and the lock runs' time a step, and fails on `SIGNOFF FAIL` or a failed test.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits | one SPICE subcircuit a block, and the levels above (tdc, ostrel_analog) |
| rtl | the loop logic and its d_cosim wrapper |
| benches | the sign-off benches (dco, tdc, counter, startup, power, model, lock, logic, dither) and the behavioural loop |
| ostrel | the ngspice runner, measurements, block runs and fits, the start codes, the sampled-loop calculator and the loop model (ostrel/model) |
| tests | pytest and cocotb tests; inputs the project writes are in tests/cases |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | design notes, design review, plots and their generators |
