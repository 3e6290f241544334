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
           |                 +-----------------+   | sequencer, registers       |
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

Figures come from the whole sign-off run of `.ci/run` (`signoff run -j 8 signoff/ostrel.toml`) on
a clean clone of commit d81ec97. Transistor figures come from the schematic with estimated wire
loads, since no analog block is drawn. Model figures come from the loop model (`ostrel/model`),
fitted in the same run from block simulations at the row's corner, with the ring's and the TDC's
own noise seeded in every run and the SAFF clock dither enabled (CTRL bit 2), as in normal
operation. That noise, and so the jitter, is an estimate from the ring's impulse sensitivity
function and .noise at bias points of the cycle, because ngspice has no periodic noise analysis
and its devices are silent in a transient. The reference is taken as noiseless. Each row gives the
worst value over the corners and temperatures that it asks for. `doc/benches.rst` says how each
bench makes its figures, `doc/noise.rst` how the noise is estimated, `doc/wire_loads.rst` how the
figures move with doubled wire load, `doc/crossings.rst` how the blocks fare at the crossings of
the corners' settings, and `doc/design_notes.rst` records each failure met on the way, with its
cause and fix.

| Row | Limit | Figure | Where | Source |
|---|---|---|---|---|
| DCO lowest frequency (dco_low_end) | at most 3.9 GHz | 3.6615 GHz | fast, 0 C | transistors |
| DCO highest frequency (dco_high_end) | at least 5.1 GHz | 5.5645 GHz | slow, 100 C | transistors |
| Least coarse band overlap (dco_band_overlap) | at least 0 MHz | 648.93 MHz | slow, 100 C | transistors |
| TDC mean step (tdc_step) | at most 15 ps | 10.002 ps | slow, 100 C | transistors |
| TDC range (tdc_range) | at least 140 ps | 201.62 ps | fast, 0 C | transistors |
| TDC step, doubled wire load (stretch) | at most 15 ps | 11.594 ps | slow, 100 C | transistors |
| TDC range, doubled wire load (stretch) | at least 140 ps | 226.96 ps | fast, 0 C | transistors |
| Retimer margin in lock, FCW 20, dither levels 0 and 7 (reported) | at least 40 ps (review R6) | 63.54 ps (54.44 ps with doubled wire load) | slow, 100 C | transistors |
| Retimer margin in lock, FCW 16, dither levels 0 and 7 (reported) | at least 40 ps (review R6) | 88.59 ps (79.54 ps with doubled wire load) | slow, 100 C | transistors |
| Active power at 5 GHz (active_power) | at most 32 mW | 1.064 mW, analog blocks only | typical | transistors |
| Standby power (reported) | | 4.615 uW, analog blocks only; the logic stays clocked in standby and its share will come from the flow, which is not built yet | typical | transistors |
| Start error of the closed-loop run (lock_start_typical, lock_start_corners) | at least 50 ps | 70.82, 57.94, 69.76 ps | typical, slow, fast | transistors |
| Peak error, last 25 of 35 cycles (lock_typical, lock_corners) | at most 2 steps | 0.567, 0.818, 0.789 steps | typical, slow, fast | transistors |
| Count errors once locked (lock_count) | 0 | 0, 0, 0 | typical, slow, fast | transistors |
| Model against transistors (agreement) | at most 20 % | 9.139, 16.62, 6.534 % | typical, slow, fast | model and transistors |
| Bandwidth, measured at FCW 16 and 20, 0 and 100 C (bandwidth) | 4 to 6 MHz | 5.03 to 5.08 MHz | every corner | model |
| Peaking, measured as above (peaking) | at most 1.5 dB | 0.971 to 0.980 dB | every corner | model |
| Bandwidth, peaking, doubled wire load (stretch) | 4 to 6 MHz, 1.5 dB | 5.02 to 5.12 MHz, at most 0.971 dB | every corner | model |
| Measured transfer against L(z) at the fitted gain (reported) | | within 0.041 MHz and 0.041 dB, every fit at two cycles of delay | every corner | model |
| Phase margin of the fitted L(z) (reported) | | 73.06 degrees | every corner | model |
| Integrated jitter, 10 kHz to 125 MHz at 5 GHz (jitter, jitter_stretch) | at most 5 ps (stretch 4 ps) | 2.04 ps (edge run of the model 2.05 ps), the ring from 24 kicks | typical | model, estimated noise |
| Jitter at the other corners (reported) | | 3.22 ps slow, 1.35 ps fast | slow, fast | model, estimated noise |
| Ring phase noise at 1 MHz, 1/f^3 corner, FoM (reported) | | -88.3 dBc/Hz, 0.61 MHz, 164.5 dB at 0.60 mW | typical | schematic estimate |
| TDC noise referred to its input (reported) | | 0.34 ps rms (0.54 slow, 0.25 fast) | typical | schematic estimate |
| Normaliser estimates against the model's own fits (reported) | period 3 %, gain 7 %, ratio 2 % | period within 2.82 %, gain within 5.26 %, ratio within 1.16 %, from cold and preset starts after a 60 C swing | every corner, both wire loads | model |
| Ramp, losses of lock and band searches | 0 | 0 and 0 | typical, slow, fast | model |
| Ramp, peak phase error (ramp_phase_error) | at most 20 ps | 12.80, 13.64, 8.09 ps | typical, slow, fast | model |
| Cold start with band search (cold_start, stretch) | at most 5 us | 2.600, 2.568, 2.632 us (band search's settle step lasts 121 cycles on its shared multiplier) | typical, slow, fast | model |
| Mismatch seeds through transistors and the model (mismatch_samples) | at least 10 | 10 | typical | transistors, then model |
| Bandwidth over the seeds, FCW 16 and 20, own and fast corner's line (mismatch_bandwidth_low, _high) | 4 to 6 MHz | 4.994 to 5.092 MHz | typical | model |
| Peaking over the seeds (mismatch_peaking) | at most 1.5 dB | 0.983 dB | typical | model |
| Loop gain that the estimates leave over the seeds, from each measured transfer (reported) | 7 % (gain budget) | within 1.85 % (in the run of 9cf5039 the gain estimate against the ring's own gain read up to 9.56 % low with the seeds' own lines, because it carries the line's local step where the loop parks; this run printed only the loop gain) | typical | model |
| Logic cases, around the loop model at slow and fast, with its noise (logic_cases) | at least 7 | 70 | Icarus and Verilator | RTL |
| Failed logic checks (logic_failures) | 0 | 0 | | RTL |
| Unknown outputs after reset (logic_reset) | 0 | 0 | Icarus | RTL |

![Phase noise by source at typical](doc/plots/phase_noise_typical.png)

The phase noise plot comes from `signoff sim` of the model bench at typical on commit 9a6534f,
which estimated the ring from 64 kicks (-87.9 dBc/Hz at 1 MHz, against -88.3 dBc/Hz from the 24
kicks of the sign-off run above). The counter's capture margin (review R7) and
the start-up check (review R4) come from `signoff sim` runs of the counter and startup benches
outside the sign-off run, which does not start them because no row names them.
`doc/design_review.rst` gives their figures, and R4 was run at typical only.

Two planted circuit faults (`doc/benches.rst`, planted faults) were caught in this run: DCO fine
units drawn at 1 fF raised the jitter at typical to 8.03 ps (model, estimated noise), and TDC tap
loads at four times their fins raised the step at slow, 100 C to 20.8 ps (transistors). Wake,
the logic's flow and the three-cycle loop delay are not built yet, nor the planted faults of the
logic and its flow, and the logic with its register block synthesises to 30,999 cells on the slow
library against the 20,000 aimed at. The loop still has two cycles of delay: two attempts at four
cycles and one at three are recorded in `doc/design_notes.rst` (Loop delay) and were not merged.
Rows that are not met and parts of the specification that are not built are listed in `signoff/pending` with their reasons, and CI prints that list. Only
the sign-off tool's verdict signs a figure off. In this run `.ci/run` took 4,642 s on 8 cores:
the tests 507 s beside the sign-off, the rows 3,791 s, then the faults 809 s, which signoff starts
once every row has run. The fine units' fault reran the model bench at typical in about 690 s,
still above the 10 minutes that a planted fault may rerun (`fault_time` in `signoff/pending`).
The lock runs took 40.4 to 45.3 ms a step, above the 45 ms at which CI's 70 minutes hold, so
this run is held to 100 minutes. The longest run, the fast lock run, took 3,790 s of its
6,000-second half limit (72,733 steps), and the mismatch bench 1,464 s of its 2,400.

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
`bash .ci/run` is what CI runs: it installs what it needs, builds from source, runs the tests
beside the whole sign-off, prints both logs, `signoff/pending`, each run's wall time against half
its minutes, the rows' and the faults' wall times apart and the lock runs' time a step, and fails on
`SIGNOFF FAIL` or a failed test. CI takes under 70 minutes where the lock runs take 45 ms a step or
less.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits | one SPICE subcircuit a block, and the levels above (tdc, ostrel_analog) |
| rtl | the loop logic, its register block and its d_cosim wrapper |
| benches | the sign-off benches (dco, tdc, counter, startup, power, model, lock, logic, dither) and the behavioural loop |
| ostrel | the ngspice runner, measurements, block runs and fits, the start codes, the sampled-loop calculator and the loop model (ostrel/model) |
| tests | pytest and cocotb tests; inputs the project writes are in tests/cases |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | design notes, design review, the register map, the wire-load report, plots and their generators |
