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
clean clone of commit 7d46456. Every figure comes from the schematic on transistors with estimated
wire loads; no layout of the analog blocks exists. The worst value over the corners and
temperatures that the row asks for is given.

| Row | Limit | Figure | Where |
|---|---|---|---|
| DCO lowest frequency (dco_low_end) | at most 3.9 GHz | 3.662 GHz | fast, 0 C |
| DCO highest frequency (dco_high_end) | at least 5.1 GHz | 5.564 GHz | slow, 100 C |
| Least coarse band overlap (dco_band_overlap) | at least 0 MHz | 649 MHz | slow, 100 C |
| TDC mean step (tdc_step) | at most 15 ps | 10.00 ps | slow, 100 C |
| TDC range (tdc_range) | at least 140 ps | 201.6 ps | fast, 0 C |
| TDC step, doubled wire load (stretch) | at most 15 ps | 11.59 ps | slow, 100 C |
| TDC range, doubled wire load (stretch) | at least 140 ps | 227.0 ps | fast, 0 C |
| Active power at 5 GHz (active_power) | at most 32 mW | 1.062 mW | typical |
| Standby power (reported) | | 3.04 uW | typical |
| Start error of the closed-loop run (lock_start_typical) | at least 50 ps | 74.3 ps | typical |
| Peak error, last 25 of 45 cycles (lock_typical) | at most 2 steps | 3.20 steps, unmet | typical |
| Peak error, last 25 of 45 cycles (lock_corners) | at most 2 steps | 5.01 steps, unmet (fast 3.35) | slow |
| Count errors once locked (lock_count) | 0 | 0 at every corner | |

The closed-loop run is the whole loop on transistors (1,600 devices) with the logic acting through
d_cosim, from preset codes within one fine step of 5 GHz and a reference phase step that puts the
start at least 50 ps from the setpoint. At typical it pulls a 74 ps start error through zero in
nine reference cycles and then holds 16 to 24 ps late of the decoded setpoint, so the lock rows are
not met yet (`doc/plots/lock_typical.png`). The run took 111,896 steps and 4,622 s of processor
time at typical.

The active power is that of the analog blocks on transistors at 5.003 GHz with the reference
running and the 100 fF clock-tree load: DCO 0.599 mW, clock buffer 0.309 mW, TDC 0.122 mW,
counter 0.025 mW, retimer 0.004 mW and reference buffer 0.003 mW. The logic is not included,
because it is not simulated on transistors and its flow, which will report its power, is not
built yet.

The loop gains come from the sampled loop with a delay of two reference cycles. The calculator
in `ostrel/loop.py` gives 4.98 MHz and 0.95 dB of peaking with exact estimates, 4.47 to 5.52 MHz
over a 10 % gain error, and 12.5 MHz with 65 degrees of margin in the wide gear. These are
figures of the linear loop, not of the model, which is not built yet.

The logic bench (`benches/logic.py`) runs the cocotb cases of `tests/logic/test_search.py` on
Icarus and on Verilator, and the reset test on Icarus, which fails on any unknown output. The
cases close the loop around the linear ring of `tests/logic/harness.py`, which takes the fine,
medium and coarse steps, the duty cycle, the span and the TDC step that the dco and tdc benches
measured at the slow corner (100 C) and the fast corner (0 C). `tests/cases/corner_figures.json`
holds them, written by `tests/cases/make_corner_figures.py` from those runs. Words up to 18 take
the steps measured near 4 GHz, the others those near 5 GHz, and the centre codes give 4.5 GHz so
that every word needs a search. The bench reads each case's verdict from cocotb's results file.
A simulator that does not build, a missing or unreadable results file or a case that did not run
makes it exit non-zero.

In a run by hand (about 2 minutes) 34 cases ran and 8 failed, the same 4 cases on each
simulator. The reset test found no unknown output.

| Case | Reason |
|---|---|
| cold_start_at_20_fast | the ring runs at 8.07 GHz on the search's trial at coarse 24, beyond the 32 cycles a reference that the 5-bit count can tell, so the search walks to the fastest band and fails calibration |
| phase_step_while_locked_fast | the same search failure at FCW 20 before the phase step |
| count_of_a_low_dco_in_search_fast | the same wrap of the count on the trial above 8 GHz |
| retimer_skew_in_search_slow | with the retimer 3 steps early at FCW 20 the medium-to-fine ratio is seeded at 7.0 against 13.9 |

The harness ring takes the largest coarse step (446 MHz at fast) at every code, so it reaches
8 GHz sooner than the transistor ring, whose middle band is about 5.9 GHz at fast. The transistor
ring does reach 12.2 GHz in its fastest band, and the logic has no guard against a rate above
32 cycles a reference.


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
| benches | the sign-off benches (dco, tdc, counter, startup, power, lock, logic) and the behavioural loop |
| ostrel | the ngspice runner, measurements, block fits and the sampled-loop calculator |
| tests | pytest and cocotb tests; inputs the project writes are in tests/cases |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | design notes, design review, plots and their generators |
