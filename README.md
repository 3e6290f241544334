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
clean clone of commit 24ec15b. Transistor figures come from the schematic with estimated wire
loads, since no layout of the analog blocks exists. Model figures come from the loop model
(`ostrel/model`), fitted in the same run from block simulations at the row's corner. The worst
value over the corners and temperatures that the row asks for is given.

| Row | Limit | Figure | Where | Source |
|---|---|---|---|---|
| DCO lowest frequency (dco_low_end) | at most 3.9 GHz | 3.662 GHz | fast, 0 C | transistors |
| DCO highest frequency (dco_high_end) | at least 5.1 GHz | 5.564 GHz | slow, 100 C | transistors |
| Least coarse band overlap (dco_band_overlap) | at least 0 MHz | 649 MHz | slow, 100 C | transistors |
| TDC mean step (tdc_step) | at most 15 ps | 10.00 ps | slow, 100 C | transistors |
| TDC range (tdc_range) | at least 140 ps | 201.6 ps | fast, 0 C | transistors |
| TDC step, doubled wire load (stretch) | at most 15 ps | 11.59 ps | slow, 100 C | transistors |
| TDC range, doubled wire load (stretch) | at least 140 ps | 227.0 ps | fast, 0 C | transistors |
| Retimer margin in lock, FCW 16 (retimer_margin_16_ps) | at least 40 ps (review R6) | 61.3 ps | slow, 100 C | transistors, `signoff sim` on commits c02364f and 697ea88 |
| Retimer margin in lock, FCW 20 (retimer_margin_20_ps) | at least 40 ps (review R6) | 36.4 ps, unmet | slow, 100 C | transistors, `signoff sim` on commits c02364f and 697ea88 |
| Retimer margin, doubled wire load | at least 40 ps (review R6) | 16.2 ps at FCW 20 and 41.3 ps at FCW 16, unmet | slow, 100 C | transistors, `signoff sim` on commits c02364f and 697ea88 |
| Active power at 5 GHz (active_power) | at most 32 mW | 1.062 mW | typical | transistors |
| Standby power (reported) | | 3.04 uW | typical | transistors |
| Start error of the closed-loop run (lock_start_typical, lock_start_corners) | at least 50 ps | 59.2, 58.8, 71.1 ps | typical, slow, fast | transistors |
| Peak error, last 25 of 32 cycles (lock_typical) | at most 2 steps | 1.26 steps | typical | transistors |
| Peak error, last 25 of 32 cycles (lock_corners) | at most 2 steps | 2.21 steps at slow, unmet (typical 1.26, fast 1.65) | slow | transistors |
| Count errors once locked (lock_count) | 0 | 0 at every corner | | transistors |
| Model against transistors (agreement) | at most 20 % | not built | | model and transistors |
| Bandwidth, peaking, phase margin | 4 to 6 MHz, 1.5 dB | not computable, unmet | every corner | model |
| Ramp, losses of lock (ramp_lock_losses) | 0 | 0, 0, 3 (bench fails, no value signed) | typical, slow, fast | model |
| Ramp, band searches (ramp_band_searches) | 0 | 0 at every corner (bench fails, no value signed) | | model |
| Ramp, peak phase error (ramp_phase_error) | at most 20 ps | 40.7, 14.2, 70.4 ps, unmet | typical, slow, fast | model |
| Cold start with band search (cold_start, stretch) | at most 5 us | 1.06, 1.03, 1.10 us | typical, slow, fast | model |
| Logic cases (logic_cases) | at least 7 | 34 | Icarus and Verilator | RTL |
| Failed logic checks (logic_failures) | 0 | 8, unmet | | RTL |
| Unknown outputs after reset (logic_reset) | 0 | 0 | Icarus | RTL |

The closed-loop run is the whole loop on transistors (1,600 devices) with the logic acting through
d_cosim. It starts from preset codes and a fractional fine code measured at its own corner, and a
reference phase step puts the start about 60 ps from the setpoint. The logic pulls the phase in as
type I at twice alpha and engages the integral once the error has stayed within two TDC steps for
8 cycles. At typical the start error of 59 ps was within two steps after 5 cycles, and the error
then stayed within 9.7 ps (1.26 steps of 7.76 ps), so lock_typical is met. At slow the pull-in
took the same 5 cycles, but a residual frequency error of about 1 MHz after the engage let the
error drift to 22 ps (2.21 steps of 10 ps) before the integral caught it, so lock_corners is
still unmet. At fast the 71 ps start took 7 cycles to come within two steps of 6.3 ps, and the
error then stayed within 10.4 ps (1.65 steps). The count matched the control word in every judged cycle at every corner.
`doc/plots/lock_typical.png`, `lock_slow.png` and `lock_fast.png` show the three transients.

In that sign-off run each lock run took 32 tracked cycles at a 2.5 ps maximum step: 69,076 steps
and 6,059 s of processor time at typical, 66,826 steps and 5,586 s at slow and 72,450 steps and
6,884 s at fast, 93 to 116 minutes of wall time for the bench, and CI's whole run took 137 minutes
on 8 cores, over both the 90-minute aim and CI's 120-minute limit. Since that run the lock bench
stops 1.5 ns after the last judged edge (154.5 ns in place of 159 ns; the same waveforms cut there
give the same figures within 0.005 steps), takes its start codes from `ostrel/start_codes.json`
and measures only the medium step and the two fine codes there (the same frequencies to the last
digit at typical and slow), raises its own priority, and `.ci/run` starts every run of the sign-off
at once with the tests beside it, so that the lock runs have their cores from the start. That
configuration has not been run as a whole; it is expected to take about 110 minutes.

The retimer and the first SAFF decide separately on which side of a DCO edge the reference fell, so
the tdc bench measures how far the retimer's decision lies from the reference edge in lock. Its
retimer runs hold the refbuf, the TDC with its SAFFs, the retimer and the counter's clock input on
transistors, with ckv_b and ckv_c driven by the decode sweep's stand-ins for the node buffers at
exactly 4.0 and 5.0 GHz (FCW 16 and 20). In lock the control word fixes the period, and the ring's
duty cycle is within 0.5 % of half at both frequencies and every corner, which moves a ckv_c fall
by at most 1.3 ps. The reference edge is the rise of fref_tdc, which in lock meets the ckv_b rising
edge's arrival at tap 4. The decision boundary is the lead of fref_tdc over a ckv_c fall below
which ckr moves to the next fall. It is found to 2 ps by reference edges whose lead steps across
it, in a window placed by a coarse bracket from the decode sweep's own ckr. The margin is the
smaller of the distances from the lock phase to the boundary on the late side and, a period away,
on the early side. It includes the skew between fref_b and fref_tdc and leaves out the loop's own
wander about the setpoint.

The figures come from `signoff sim` of the tdc bench at each corner, on commit c02364f at typical
and 697ea88 at slow and fast, which differ only in where the first window is centred. At FCW 20 the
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
Its controller is a floating-point twin of the logic. In the sign-off run it gave no normalised
loop figures at any corner, and so it exits with an error and the sign-off takes none of its
figures. The fine-gain LMS does not settle in a noiseless lock: the sigma-delta holds the
frequency exact, the edge wanders through the setpoint bin where the error reads zero, and the
estimate falls to 0.06 to 0.73 of the true gain at typical and slow and to its floor at fast,
where the loop would be unstable. The dithered TDC sampling clock that fixes this is not built
yet. The figures in the table are those the bench printed before it stopped. The period estimate
came within 0.5 % at typical and slow but kept its 40 % seed error at fast, where a whole period
is never visible. The ratio came within 2.6 %. The ramp peak is set by the spill of the integral
into the medium bank (32.6 ps of the 40.7 ps at typical, 64.2 of 70.4 ps at fast), because the
ratio is not corrected after each spill. `doc/plots/ramp_fast.png` shows the fast corner's ramp
at FCW 16 (model, sign-off run on commit 24ec15b), with the spills standing out as spikes.

The logic bench (`benches/logic.py`) runs the cocotb cases of `tests/logic/test_search.py` on
Icarus and on Verilator, and the reset test on Icarus, which fails on any unknown output. The
cases close the loop around the linear ring of `tests/logic/harness.py`, which takes the fine,
medium and coarse steps, the duty cycle, the span and the TDC step that the dco and tdc benches
measured at the slow corner (100 C) and the fast corner (0 C), held in
`tests/cases/corner_figures.json` and written by `tests/cases/make_corner_figures.py`. It does not
close the loop around the loop model yet. In the sign-off run 34 cases ran and 8 failed, the same
4 cases on each simulator:

| Case | Reason |
|---|---|
| cold_start_at_20_fast | the ring runs at 8.07 GHz on the search's trial at coarse 24, beyond the 32 cycles a reference that the 5-bit count can tell, so the search walks to the fastest band and fails calibration |
| phase_step_while_locked_fast | the same search failure at FCW 20 before the phase step |
| count_of_a_low_dco_in_search_fast | the same wrap of the count on the trial above 8 GHz |
| retimer_skew_in_search_slow | with the retimer 3 steps early at FCW 20 the medium-to-fine ratio is seeded at 7.0 against 13.9 |

The harness ring takes the largest coarse step (446 MHz at fast) at every code, so it reaches
8 GHz sooner than the transistor ring, whose middle band is about 5.9 GHz at fast. The transistor
ring does reach 12.2 GHz in its fastest band. The band search now unwraps the count of a trial
above 32 cycles a reference and measures the medium-to-fine ratio around the chosen medium code,
and a true slip while tracking realigns the integer part. With these the logic bench ran 40 cases
at typical (`signoff sim signoff/ostrel.toml logic`) with no failure and no unknown output after
reset, which a whole sign-off run has not confirmed yet.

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
| benches | the sign-off benches (dco, tdc, counter, startup, power, model, lock, logic) and the behavioural loop |
| ostrel | the ngspice runner, measurements, block runs and fits, the start codes, the sampled-loop calculator and the loop model (ostrel/model) |
| tests | pytest and cocotb tests; inputs the project writes are in tests/cases |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | design notes, design review, plots and their generators |
