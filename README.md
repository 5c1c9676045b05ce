# nile-strobe

nile-strobe is the read datapath of an LPDDR-style DRAM PHY on SKY130. One lane receives a DQ bit and its
differential strobe DQS at 2 Gb/s, samples DQ on both strobe edges with two half-rate StrongARM-class slicers,
and deserialises the data to an 8-bit word at 250 MHz with a 125 MHz word clock. The strobe runs through a
coarse delay line with a phase interpolator, and each bit has its own deskew line of the same kind. There is
no equaliser: training wins back skew and offset.

The design turns on a training-aware statistical eye. A NumPy and scikit-rf model builds pulse responses from
the channel models, takes the receiver response, offsets, trim steps and delay tables that block simulations
give at the same corner, and computes both the eye and the codes that training must return. The transistor
lane then runs with those codes.

```
 DRAM model        channel (RLGC)              pad_esd + termination
 40 ohm, 0.5 V --> short 3 dB | long 9 dB --> DQ ---> dq_receiver ==> slicer even --> demux --> rxd[7:0]
 60 ps edges       both neighbours coupled         vref_ladder --^     slicer odd  -->   ^      rxclk
                                                                         ^    ^           |
 DQS_t, DQS_c ---> same channel, pair ---> dqs_receiver ==> strobe_delay =+=> deskew_delay => clock_buffer
                                           (5-bit trim)     (33 taps,     |   (9 taps + interpolator, one a bit)
                                                             4 trees)     +=> divider (one a byte)

 ==> two rails, true and complement
```

## Results

The full table, with every row, its source and its run, is in doc/datasheet.rst. The rows below are
from the sign-off run that `.ci/run` made on a clean clone of commit cbfc3c6 (see Running it), except the
delay rows, which come from partial runs of the delay bench outside sign-off. A figure from the model is
an estimate with 2 ps rms random jitter on DQ and on DQS; a transistor figure comes from the schematic
(no block is drawn yet) and gives a bit count, since ngspice's devices are silent in transient.

| row | limit | figure | source |
|---|---|---|---|
| prbs_long_typical | 0 errors | 0 errors in 254 bits (met), with one lane's loads on the shared nets; in its byte the lane fails it at tt (byte_loads); a burst loses bits at its start where a 1 follows the idle low and a run of zeros, before the bits compared (burst_start) | schematic, tt |
| prbs_long | 0 errors at every corner | 0 errors in 254 bits at tt, ss and ff, both runs of a corner equally late (10.45, 10.19 and 10.66 UI) (met), with one lane's loads on the shared nets; in its byte the lane fails it at tt (byte_loads); a burst loses bits at its start where a 1 follows the idle low and a run of zeros, before the bits compared (burst_start) | schematic |
| prbs_long_bits | at least 254 bits | 254 at every corner, all 254 pairs of position and slicer (met) | schematic |
| strobe_range | at least 560 ps | 1760.9 ps at tt and 2234.5 ps at ss from partial runs of the delay bench on its decks of 1df1f71 (`make delay`, outside sign-off; the ss run failed its first-burst check); ff not run | pending, schematic |
| strobe_step | at most 16 ps | 5.4 to 8.3 ps at tt over codes 0 to 15 (partial run of the delay bench on its decks of 73839e1); the whole range not run at any corner | pending, schematic |
| strobe_monotonic | no negative step | +5.37 ps at tt over codes 0 to 15 (same partial run); the whole range not run at any corner | pending, schematic |
| deskew_range | at least 150 ps | 434.7 ps at tt and 559.6 ps at ss (partial runs on the decks of 1df1f71); ff not run | pending, schematic |
| slicer_residual_offset | at most 12 mV | 4.79 mV worst, at ff (met at tt, ss and ff), for the nearer to zero of the two trim codes either side of zero; the logic's rule keeps the first code that decides zero unless the code below it counted nearer 32 ones, so it can leave up to about one trim step: 7.4 to 7.5 mV (tt), 6.6 to 6.7 mV (ss) and 8.2 to 8.3 mV (ff) over the same samples (slicer bench at fd11346, which gave the same 4.79 mV) | schematic, 30 mismatch samples a corner |
| eye_width_long | at least 0.3 UI | 0.306 (tt), 0.267 (ss), 0.307 (ff) UI (not met at ss) | model estimate |
| eye_width_short | at least 0.3 UI | 0.482 (tt), 0.595 (ss), 0.462 (ff) UI (met) | model estimate |
| trained_codes | 0 mismatches | 0 at tt, ss and ff (met) | logic on the model |
| energy | at most 5 pJ/bit | 4.95 pJ/bit at tt (met), with one lane's loads on the shared nets; in its byte the lane draws more than 5 pJ/bit at tt (byte_loads) | schematic, tt |
| model_agreement | at most 20 % | 8.96 % (tt), 4.78 % (ss), 11.72 % (ff) (met) | schematic and model |
| demux margins, duty_step, clocking_bits | 100 ps, 0.8 to 1.2, 0 errors | met at tt, ss and ff (setup 138.6 ps and hold 130.9 ps at worst, duty step 0.871 to 0.995, 0 errors) | clocking bench, schematic, real slicers at 15 mV |
| dqs_residual_offset, dqs_idle_hold | at most 3 mV, 0 misses | 1.78 mV worst, no sample leaving its level at tt | schematic, 30 mismatch samples a corner |
| logic_bench, logic_cases | 0 failures, 8 cases | 0 failures in 36 cases (met) | Verilator bench on the model's case files |
| logic_reset, logic_reset_coverage | 0 unknown, 200 bits | 0 unknown of 652 bits (met) | Icarus reset test |
| channel rows | | met (loss 3.005 and 9.001 dB, pulse error 1.36 %) | channel model |
| flow rows | | not built | pending |

Rows not met yet and parts not built yet are listed in `signoff/pending`, with their reasons. The
lane trains before it runs: the block benches at a corner write the parameter file, the model computes
the eye and writes a case file, the SystemVerilog logic trains on it in Verilator, and the transistor
lane then runs with the codes that the logic found. No code is set by hand.

## Running it

```
make lane     # the transistor lane on the long channel at the typical corner, with its figures
make check    # unit tests, then `signoff run signoff/lane.toml` whole, then the pending list
make delay    # every strobe code of both lines timed on its own, at each corner in turn, outside sign-off (8 to 17 CPU hours a corner)
make crossed  # the crossed corners, outside sign-off
make dqs_start  # strobe pulses at the start of a burst, node by node, in both DQS positions at every corner
make dqs_gap    # two bursts at the shortest gap on the short channel, edges counted, at every corner
```

`make check` is what CI runs (`.ci/run` installs the Debian and Python packages first). The last such run whose figures are recorded here (commit 513ba11, a clean clone next to a copy of the shared folder, an empty HOME, CI=true, 8 cores, nothing else running) took 1 hour 31 minutes (1:30:54) wall (`/usr/bin/time -v`) and held at most 19,444 MiB of the machine's memory (used memory, `free -m` every 10 s). It ended SIGNOFF OPEN with 21 of 33 rows met and every failure on the pending list. The 40 minutes and 8 GB asked are not met (ci_time on the pending list): a lane deck holds 3.09 GiB and took 2560 to 2750 CPU s in that run, six of them run side by side, and the lane, model and clocking benches took about 550 CPU minutes. The run of 5cd8e50 took 43 minutes 17 seconds on nearly the same decks and printed about half the CPU time, for a cause not traced. The benches' CPU time is in the datasheet.
ngspice 45, Tcl 8.6, Python 3.11 with the packages in `requirements.txt`, the SKY130 PDK under `$PDK_ROOT`
and `signoff`, the project's sign-off tool. `signoff run` ends with one verdict line, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failed item is on the pending list.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | leaf cells, one hand-written SPICE subcircuit a file |
| hier/ | parents: strobe_delay, deskew_delay, divider, demux, lane |
| channel/ | channel parameter files and the ngspice ladder writer |
| model/ | the statistical eye, the training rules, the logic's case files and the channel networks |
| rtl/ | the byte's training logic in SystemVerilog |
| measure/ | stimulus, bit compare, eye width and energy of a transistor run, demux margins and duty step |
| benches/ | the lane bench (`lane.tcl`), the clocking bench (`clocking.tcl`), block decks, slicer and channel benches, the logic bench (`logic/`) |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design failures and plots |
