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

Figures are from the whole sign-off run (`signoff run signoff/ostrel.toml` in `.ci/run`) on a
clean clone of commit 5762d9c, except where a row names another run. Transistor figures come from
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
| Retimer margin in lock, FCW 16 (reported) | at least 40 ps (review R6) | 61.3 ps | slow, 100 C | transistors |
| Retimer margin in lock, FCW 20 (reported) | at least 40 ps (review R6) | 36.4 ps, unmet | slow, 100 C | transistors |
| Retimer margin, doubled wire load (reported) | at least 40 ps (review R6) | 16.2 ps at FCW 20 and 41.3 ps at FCW 16, unmet | slow, 100 C | transistors |
| Active power at 5 GHz (active_power) | at most 32 mW | 1.062 mW | typical | transistors |
| Standby power (reported) | | 3.037 uW | typical | transistors |
| Start error of the closed-loop run (lock_start_typical, lock_start_corners) | at least 50 ps | 59.3, 58.8, 71.1 ps | typical, slow, fast | transistors |
| Peak error, last 25 of 32 cycles (lock_typical) | at most 2 steps | 1.262 steps | typical | transistors |
| Peak error, last 25 of 32 cycles (lock_corners) | at most 2 steps | 2.216 steps at slow, unmet (typical 1.262, fast 1.648) | slow | transistors |
| Count errors once locked (lock_count) | 0 | 0 at every corner | | transistors |
| Model against transistors (agreement) | at most 20 % | 52.5 %, 76.4 %, 13.7 %, unmet | typical, slow, fast | model and transistors |
| Bandwidth, peaking, phase margin | 4 to 6 MHz, 1.5 dB | not computable, unmet | every corner | model |
| Ramp, losses of lock (ramp_lock_losses) | 0 | 0, 0, 0 (bench fails, no value signed) | typical, slow, fast | model |
| Ramp, band searches (ramp_band_searches) | 0 | 0, 0, 0 (bench fails, no value signed) | typical, slow, fast | model |
| Ramp, peak phase error (ramp_phase_error) | at most 20 ps | 36.5, 14.4, 32.1 ps, unmet (bench fails, no value signed) | typical, slow, fast | model |
| Cold start with band search (cold_start, stretch) | at most 5 us | 1.06, 1.03, 1.1 us | typical, slow, fast | model |
| Logic cases (logic_cases) | at least 7 | 52 | Icarus and Verilator | RTL |
| Failed logic checks (logic_failures) | 0 | 0 | | RTL |
| Unknown outputs after reset (logic_reset) | 0 | 0 | Icarus | RTL |

The closed-loop run is the whole loop on transistors (1,600 devices) with the logic acting through
d_cosim. It starts from preset codes and a fractional fine code measured at its own corner, and a
reference phase step puts the start about 60 ps from the setpoint. The logic pulls the phase in as
type I at twice alpha and engages the integral once the error has stayed within two TDC steps for
8 cycles. At typical the start error was 59.3 ps and the error over the last 25 of 32 cycles stayed within 1.262 steps of 7.66 ps, so lock_typical is met. At slow it stayed within 2.216 steps of 10 ps, because a frequency error of a few MHz left after the engage lets the error drift to about 22 ps before the integral catches it, so lock_corners is still unmet after three recorded attempts (the third is described below). At fast it stayed within 1.648 steps of 6.3 ps. The count matched the control word in every judged cycle at every corner. `doc/plots/lock_typical.png`, `lock_slow.png` and `lock_fast.png` show the
three transients beside the model's from the same start.

The lock bench runs the loop model from its own start: a DCO fit that holds near the bench's
measured codes (the two fine codes around 5 GHz and one medium step), the TDC's tap delays from
the same line deck that gives the step, the duty cycle of the run, the same preset, seeds and
alignment edge, and the same reference step at the first acquisition edge. Agreement is the RMS
difference of the two trajectories over the 32 tracked cycles, over the transistors' RMS.
It came to 52.5 % at typical, 76.4 % at slow and 13.7 % at fast, against 20 %: the transistor loop pulls in faster than the model (about 0.65 a cycle at typical against 0.78) and holds a steady offset of 5 to 20 ps, while the model holds within 1.688, 1.551 and 2.273 steps. Replaying the runs' own TDC words into the logic showed why: the start codes
are measured at a 3.5 ps step over three periods while the loop deck runs at 2.5 ps, the ring's
period moves by about 500 ppm between the two steps, and successive periods alternate, so the
seeded fine step was 12 % low at typical (3.00 against 3.42 MHz in the loop) and 5 GHz lay 2.2 MHz
away from the preset. With codes measured at the loop's step over 20 periods the model's pull-in
would match, but the one whole run made that way saw the fast lock run abort (time step too small),
so that change is not taken yet (design notes, "Start codes measured at another step than the
loop"). The model's controller is checked against the logic on the recorded words of the three
lock runs of commit 24ec15b (`tests/logic/test_twin.py`): the same states and codes, fine codes
within one code with the same running sum; on the fast run the logic engages two cycles later,
because its settle band is one least significant bit short of two steps, which stays a listed miss.

In that run each lock run took 32 tracked cycles at a 2.5 ps maximum step on two ngspice threads: 67,112 steps and 7,081 s of processor time in 4,791 s at typical, 64,928 steps and 6,356 s in 4,300 s at slow and 70,372 steps and 7,826 s in 5,165 s at fast. The whole of `.ci/run` took 5,250 s (88 minutes) on 8 cores, under the 90-minute aim, with 361 tests passed beside the sign-off. The lock runs, at raised priority on six of the eight cores, left the other benches about a quarter of a core each while they ran, so the others ran slowly meanwhile: the model bench's fit alone took 39 to 45 minutes, more than half its 80-minute time-out. The other benches' times were not read.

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
spill and its duty ratio and period learned in band search. In the sign-off run it gave no
normalised loop figures at any corner, and so it exits with an error and the sign-off takes none
of its figures. The fine-gain LMS does not settle in a noiseless lock: the sigma-delta holds the
frequency exact, the edge wanders through the setpoint bin where the error reads zero, and the
estimate falls far below the true gain (to 0.02 to 0.03 of it at typical and fast), where the loop
would be unstable. The figures in the table are those the bench printed before it stopped. With
the ratio corrected after each spill the ramp's losses of lock fell to 0 at every corner and its
peak to 36.5, 14.4 and 32.1 ps (from 40.7, 14.2 and 70.4 ps with the seeded ratio), where the spill term
is still the largest at typical and fast (28.4 and 25.4 ps). The period estimate came within 0.1 % at
typical and slow but kept its 40 % seed at fast, where a preset start runs no search and a whole
period is never visible. `doc/plots/ramp_fast.png` shows the fast corner's ramp (model, sign-off
run on commit 24ec15b, before the ratio correction).

The fine-gain LMS needs a TDC whose mean reading is linear in phase, which a noiseless lock does
not give: the edge parks in the setpoint bin, where the error reads zero. The design delays the
SAFF clock by a subtractive dither of three stages in series, each of 8 levels spanning about one
TDC step and driven by its own three bits of a PRBS23, changed while the reference is low. The
logic estimates each stage's size in steps by correlation with its levels and subtracts it. A
single stage, as first planned, still biased the gain by 16 to 22 % in the model when its size was
20 % off one step, because only the span sets how linear the mean reading is. Each part is built
and checked on its own, and they are not joined yet:

| Part | Where | Checked by | Figure |
|---|---|---|---|
| Model | `ostrel/model/loop.py`, option CLOCK_DITHER | `tests/test_model_normaliser.py`, sign-off fits of commit 24ec15b, stages 0.8, 1.2 and 0.8 steps, seeds 40 % off either way, FCW 16 and 20 | gain within 4.2 %, period within 0.6 %, ratio within 1.9 %, stage sizes within 4.2 % (model) |
| Logic | `rtl/clock_dither.sv`, enabled by saff_dither_en | `tests/logic/test_normaliser.py` on Verilator around the harness ring with a behavioural delay of the same stages, slow and fast figures | gain 1.6 to 4.2 % low, stage sizes within 2.6 % (RTL) |
| Delay | `circuits/saff_dither.sp`, note in `doc/saff_dither.rst` | dither bench (`benches/dither.py`, no rows yet), every corner at 0 C, 100 C and its own temperature | stages of 0.956 to 1.056 TDC steps, levels monotonic, worst level spread 7.6 %, 51 to 90 ps of delay at mid code (transistors, `signoff sim`) |

The delay block is not instanced in the reference buffer, so the cosimulation wrapper ties
saff_dither_en low, and the model bench and the transistor loop run without the dither. The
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
sign-off run 52 cases ran with 0 failures and no unknown output after reset. The band
search unwraps the count of a trial above 32 cycles a reference (the transistor ring reaches
12.2 GHz in its fastest band at fast), measures the medium-to-fine ratio at two medium codes 8
apart around the chosen code, and a true slip while tracking realigns the integer part.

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

`make bench BENCH=dco CORNER=slow` runs one bench at one corner while designing. `bash .ci/run`
is what CI runs: it installs what it needs, builds from source, runs the tests and the whole
sign-off, prints `signoff/pending`, and fails on `SIGNOFF FAIL`.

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
