nile-strobe read lane datasheet
===============================

One lane receives DQ and the DQS pair at 2 Gb/s (UI 500 ps) on SKY130 at 1.8 V +-5 % and -40 to 105 C.
It samples DQ on both strobe edges with two half-rate slicers and hands the logic an 8-bit word at 250 MHz
with a 125 MHz word clock. Every figure below says where it comes from: the model (NumPy and scikit-rf,
with block parameters from transistor benches at the same corner), the schematic (transistors with
junction areas and estimated wire loads, no layout) or an extracted layout (none yet). Each names the run
that made it. Runs were made with the commands shown, on the committed sources, at the corners of the
locked limits file (tt 1.80 V 27 C, ss 1.71 V 105 C, ff 1.89 V -40 C).

Lane ports
----------

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - meaning
   * - dq, dqs_t, dqs_c
     - in
     - pads, each with ESD, 200 fF and a switchable 60 ohm termination to vss
   * - strobe_e0..e4, strobe_o0..o3, strobe_f1..f8
     - in
     - strobe code: even and odd tree selects in Gray code, interpolator weight on the odd tree as a thermometer
   * - deskew_e0..e2, deskew_o0..o1, deskew_f1..f8
     - in
     - deskew code of the bit, the same encoding
   * - duty0..3
     - in
     - duty trim of the bit, offset binary (8 is no trim), a higher code delays the odd slicer clock
   * - trim_e0..4, trim_o0..4, trim_s0..4
     - in
     - offset trims of the even and odd slicers and of the DQS receiver, offset binary (16 is zero)
   * - vref0..6
     - in
     - reference ladder tap, 0.05 to 0.45 V at 1.8 V
   * - odt_en
     - in
     - termination on
   * - cal_dq, cal_dqs
     - in
     - opens the DQ or the DQS pads and ties the receiver inputs to vref for offset calibration
   * - div_rst
     - in
     - holds the byte divider in reset (asynchronous, active high)
   * - rxd0..7, rxclk
     - out
     - 8-bit word in time order (rxd0 first), changing midway between rxclk edges (125 MHz)
   * - dqs_level
     - out
     - the DQS receiver's decision through the strobe line, counted by the logic during DQS calibration

Operation
---------

The DQ receiver is a PMOS-input preamplifier that compares the pad with the reference ladder's tap.
Its output goes to two slicers, one clocked on each strobe edge, so each slicer runs at 1 GHz. The
slicers are a double-tail variant of the StrongARM latch, with a PMOS input stage and an NMOS latch:
a plain PMOS-input StrongARM took 510 to 580 ps to resolve a 5 mV input at ss at the preamplifier's
output common mode, and the double-tail stage does it in 320 to 350 ps. Each slicer holds its decision
for 1 ns in an SR latch, and the demux deserialises the two streams into 8-bit words that change
midway between rxclk edges. The logic captures a word on each rxclk edge.

The strobe runs on two rails from the DQS receiver to the clock buffer, through the shared strobe line
and the bit's deskew line. Each line is a chain of inverting two-rail units with a tap at every unit.
Four tap trees (even and odd taps, in-phase and complement rails) pick two adjacent taps, and a
two-rail interpolator blends them in eighths of the tap spacing. The even
clock follows the rising edge of one rail and the odd clock the rising edge of the other, through
equal stages, and the duty trim moves the odd clock against the even one in steps of about one deskew
interpolator step. The demux takes each slicer's decision on the bit's own clocks, so launch and
capture share one strobe edge at every corner and code. Its first stage gathers four decisions that
change together every 2 ns, and the byte's ck4 and ck4b take them over near the middle of that window.
The byte divider counts the shared strobe's falling edges, with no delay line.

Bring-up follows the logic's sequence (see Training logic):

1. Power up with DQS idle (DQS_t low, DQS_c high) and div_rst asserted. The bias starts in 2.3 to
   3.1 ns.
2. Release div_rst while DQS is still idle. The byte divider and each bit's demux then count from the
   first strobe pulse, so every lane of the byte hands its word to the same rxclk edge.
3. Calibrate the slicer offsets with cal_dq, then the DQS receiver with cal_dqs and div_rst held.
4. Train the strobe, deskew, duty and vref codes on read bursts of PRBS7, changing codes only while
   DQS is idle.

.. list-table:: Word timing at rxd (schematic, the lane runs of the sign-off run of 6868b9c)
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - latency, end of a word's last bit at the DRAM model to the rxclk edge that delivers it (UI)
     - 8.27 and 8.27
     - 11.99 and 9.98
     - 10.63 and 10.63
   * - rxd settled before an rxclk edge, smallest (ns)
     - 2.02
     - 2.01
     - 2.03
   * - rxd held after an rxclk edge, smallest (ns)
     - 1.90
     - 1.87
     - 1.94

At ss the two runs differ in latency by one strobe period, because the run whose strobe starts a bit
later lost one more strobe pulse at the start of the burst (see the design failures). The bench refuses
such a pair, since a byte's lanes must deliver a bit equally late.

Results against the specification
---------------------------------

Figures are from the sign-off run that ``.ci/run`` made on a clean clone (``signoff run signoff/lane.toml``, commit 6868b9c), at the corner named. A transistor figure is schematic (junction areas and estimated wire loads, no layout). A model figure is an estimate at 1e-12 with 2 ps rms random jitter on DQ and on DQS and both neighbours switching.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - figure
     - source
     - run
   * - channel_short_loss
     - 2.75 to 3.25 dB
     - 3.005 dB
     - channel model
     - channel bench
   * - channel_long_loss
     - 8.75 to 9.25 dB
     - 9.001 dB
     - channel model
     - channel bench
   * - channel_pulse_match
     - at most 5 %
     - 1.36 %
     - ngspice ladder against scikit-rf
     - channel bench
   * - prbs_long_typical
     - 0 bit errors
     - 1 error in 254 bits (not met)
     - schematic, tt, codes found by the logic
     - lane_long at tt
   * - prbs_long
     - 0 bit errors at every corner
     - tt 1 error in 254 bits, ss 0 errors in each run of 127 bits but no figure (the runs differ in latency by 2.0 UI), ff 0 errors in 254 bits
     - schematic
     - lane_long
   * - prbs_long_bits
     - at least 254 bits
     - tt 254, ss none, ff 254 (pairs of position and slicer covered: 254 at tt and ff)
     - schematic
     - lane_long
   * - strobe_range
     - at least 560 ps
     - 1757.0 ps at tt (see Delay bench); ss and ff not run
     - schematic
     - delay bench at cd2ca66, pending
   * - strobe_step
     - at most 16 ps
     - 44.2 ps composed at tt, with whole codes up to 12.8 ps off the composition; ss and ff not run
     - schematic
     - delay bench at cd2ca66, pending
   * - strobe_monotonic
     - no negative step
     - -171.8 ps composed at tt (same run); ss and ff not run
     - schematic
     - delay bench at cd2ca66, pending
   * - deskew_range
     - at least 150 ps
     - 435.9 ps at tt (same run); ss and ff not run
     - schematic
     - delay bench at cd2ca66, pending
   * - slicer_residual_offset
     - at most 12 mV
     - 4.2 mV worst of 30 mismatch samples
     - schematic, tt
     - slicer bench
   * - eye_width_long
     - at least 0.3 UI
     - 0.316 (tt), 0.327 (ss), 0.365 (ff) UI
     - model estimate
     - model bench
   * - eye_width_short
     - at least 0.3 UI
     - 0.544 (tt), 0.566 (ss), 0.523 (ff) UI
     - model estimate
     - model bench
   * - trained_codes
     - 0 mismatches
     - 0 (tt), 0 (ss), 0 (ff)
     - logic on the model's case files
     - model bench
   * - energy
     - at most 5 pJ/bit
     - 4.48 pJ/bit (met); the breakdown by block is not printed (see the design failures)
     - schematic, tt
     - lane_long at tt
   * - model_agreement
     - at most 20 %
     - tt 17.9 % (transistor 282.7 ps, model 333.3 ps), ss none (see prbs_long), ff 18.1 % (transistor 289.4 ps, model 341.7 ps)
     - schematic and model
     - lane_long
   * - demux_setup_margin, demux_hold_margin
     - at least 100 ps
     - setup 273, 210, 329 ps and hold 254, 362, 187 ps (tt, ss, ff)
     - schematic, deskew line stood in for by its measured insertion at codes 0 and 63
     - clocking bench
   * - duty_step
     - 0.8 to 1.2 of the deskew line's mean code step
     - 0.956 (6.30 ps, tt), 0.890 (7.57 ps, ss), 1.032 (5.43 ps, ff)
     - schematic
     - clocking bench
   * - clocking_bits
     - 0 bit errors
     - 0 in 160 bits at each corner
     - schematic, slicer stand-ins
     - clocking bench
   * - logic_bench, logic_cases
     - 0 failures, at least 8 cases
     - 0 failures in 18 cases
     - Verilator
     - logic bench
   * - logic_reset, logic_reset_coverage
     - 0 unknown bits, at least 200 checked
     - 0 of 652
     - Icarus
     - logic bench
   * - flow rows
     - 
     - not built
     - 
     - pending

Rows not met yet are listed in signoff/pending with their reasons. Energy excludes the termination, which draws from the pad, and the synthesised logic. The lines hold every unit past the selected position's late tap still, which took the lane from about 6.0 to 4.48 pJ/bit at tt. At tt the lane lost one bit of 254, the first compared bit of one run, on the odd slicer. The strobe's duty cycle is still settling there after the idle line: the odd slicer clock came 74 ps early against the even one after training at tt, 49 ps at ss and 3 ps at ff, and the first three or four strobe pulses of each burst never reached the slicer clocks at tt and ss (see the design failures). trained_codes counts codes that the logic and the model set more than one step apart, or flags that differ, on the corner's own long and short cases.

Delay codes per corner
----------------------

The lane bench times every coarse tap of the strobe and deskew lines on lone DQS edges, the interpolator
steps on each line alone, and the absolute delay from the DQS pad crossing to each slicer clock with the
strobe running (strobe code 0, deskew 32). The strobe-path deck forces every unit group of the strobe line
on, so that every tap is timed at code 0. A code's delay is the tap delay plus the interpolator step. The
table summarises the parameter files that the lane bench wrote (schematic).

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - DQS pad to even slicer clock, strobe code 0, deskew 32 (ps)
     - 2538
     - 3373
     - 1969
   * - DQS pad to odd slicer clock, the same codes (ps)
     - 2505
     - 3330
     - 1940
   * - coarse unit, strobe and deskew lines (ps)
     - 52.9
     - 68.2
     - 42.3
   * - strobe range, codes 0 to 255, from taps and steps (ps)
     - 1682
     - 2179
     - 1342
   * - interpolator steps within a tap (ps)
     - 5.4 to 6.4
     - 3.5 to 10.5
     - 3.6 to 4.8
   * - step across a coarse boundary (ps)
     - 3.4 to 14.8
     - 2.8 to 3.8
     - 6.0 to 14.6
   * - largest step of the odd-edge table (ps)
     - 24.5
     - 10.5
     - 25.2
   * - deskew range, codes 0 to 63 (ps)
     - 414
     - 543
     - 328
   * - DQ pad to the slicer's sampling instant, before its clock edge (ps)
     - 42
     - 47
     - 38

The figures come from the lane_long bench of the sign-off run of commit 6868b9c (schematic). These are
settled codes from lone edges, so they are not the strobe rows, which need a delay bench with the strobe
running in read bursts and are pending. The odd-edge table's largest step would already miss strobe_step.
The whole tables are in each run's params.toml.

Delay bench
-----------

The delay bench (``benches/delay.tcl``) drives both lines as the lane does. The DRAM model's DQS pair
(40 ohm, 0 to 0.5 V open circuit a leg, 60 ps edges) runs through the long channel to the pads with the
termination on, and the DQS receiver at zero trim drives the strobe line. The strobe line feeds the byte
divider, the level mux and the deskew line, and the deskew line ends in the clock buffer with two slicers
as its loads. The strobe comes in bursts of two periods that start and end at zero difference. Codes
change 0.4 ns into each burst, after the last edge of the previous burst has left both lines and while
the first new edge is still in the channel.

We do not run all 256 codes. Each burst sets one tree select and one weight on each line, and the second
pulse is timed at every tap (the mean of its two rails), at each line's output and at the slicer clocks,
against the pad crossing of the same edge. Deskew delays are taken from the deskew line's own input. The
bench times:

- every tap at the top position, where every unit of both lines runs;
- the nine weights at the first, a middle and the last tap pair (strobe positions 0, 14 and 31, deskew 0,
  4 and 7);
- full-weight bursts at leaves whose Gray selects, with those above, set every select bit of every tree.

The path from a tap through its tree and the interpolator at full weight is fitted as linear in the
select bits. Position k then ends at P(k), the delay of tap k plus its path, and code 8k + f lies the
measured fraction of the way from P(k) to P(k+1), with the fractions interpolated between the measured
pairs. Whole codes are timed at the outputs and compared with this composition: strobe 7, 8, 15 and 17
with 248 to 255, and deskew 7, 8, 15 and 17 with 56 to 63. Codes 248 to 255 and 56 to 63 are the last
pair's own bursts, so only the four codes at the first boundaries check the composition independently.

One burst of five periods steps strobe 7 to 8 and deskew 31 to 32 with edges in flight. Every edge of
the settled pulses must lie between the delays before and after the step, and the pulses are counted at
both line outputs and at the divider. Every burst counts its pulses at both slicer clocks, so each first
pulse after an idle gap is checked as well.

The figures below are from one run of the bench at tt (delay bench, decks of commit cd2ca66,
measurement of commit ba39757, schematic), on the lines as they were before fine_delay took its
inputs through buffers. ss and ff have not been run.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
   * - strobe_range_ps
     - 1757.0
   * - strobe_step_max_ps and strobe_step_min_ps, both edges, composed
     - 44.2 and -171.8
   * - deskew_range_ps
     - 435.9
   * - deskew_step_max_ps and deskew_step_min_ps
     - 26.3 and -1.0
   * - composition_error_ps, strobe and deskew, over 12 whole codes a line
     - -12.8 and 6.2
   * - code_step_excess_ps, strobe 7 to 8 and deskew 31 to 32 in flight
     - 37.5 and 41.1
   * - code_step_pulses_lost
     - 0
   * - slicer_clock_pulses_lost, 37 bursts after idle gaps
     - 0
   * - cpu_s, eight decks of 23 to 38 ns, and peak memory of a deck
     - 7354 s (661 to 1008 s a deck), 2.48 GB

Without the middle pair's weights (the first six decks alone) the same composition gave steps of
14.7 and 0.6 ps and whole codes within 6.8 ps, so the large steps come from the middle pair's curve.
Two of its bursts were the first of their decks, and a first burst came out 3 to 5 ps off
elsewhere, so the decks now open with an untimed copy of their first burst. That change and the
middle pair's curve have not been examined in a run yet. The rising-edge spans alternate between
positions (33.7 ps at position 19, 76.4 ps at 20, from the six decks), because the fitted path
delay differs by select bit, and no whole code lies there.

The whole bench is 37 timed bursts in ten decks at tt, about 336 ns of simulation, and it costs about
145 CPU minutes a corner at the measured 26 CPU s a ns, against the 40 minutes the plan allows. Most
of a burst's slot is the lines' own delay. Every code change needs 1.6 ns before the next edge, and
the strobe line takes about 1 ns from a tap through its trees and the interpolator at tt.

The model bench needs the same tables at every corner. It can call ``delay_tables::tables`` in
``benches/delay_tables.tcl``, which runs the middle pair's nine weights and one burst at the top
position. That is about 73 ns of simulation in three decks, roughly 30 CPU minutes and 2.5 GB a deck
at tt, estimated from the rates above and not yet run on its own.

Clock buffer, divider and demux
-------------------------------

The clocking bench times the clock buffer's duty trim over its 16 codes, the deskew interpolator step
from fine code 0 to 7 at coarse tap 0, and the deskew line's insertion from the shared strobe to its
output at codes 0 and 63. It then runs the byte divider and one bit's demux for 40 bits in each of four
cases (deskew 0 and 63, duty 0 and 15). The deskew line is stood in for by the strobe delayed by its
measured insertion, because a whole line in every demux deck doubled the bench's time. The slicers are
stood in for by two PRBS7 generators on the even and odd clocks, seeded so that together they send
PRBS7 from the all-ones seed, and switching one slicer clock to q (from the slicer block bench at 50 mV)
after their clocks. A margin is the time from a flop's last data change to its clock edge (setup) or from
the edge to the next change (hold), the smallest over the four cases. The phase flop's hold is its own
clock to q, since it toggles.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - duty step (ps)
     - 6.30
     - 7.57
     - 5.43
   * - deskew step, mean over codes 0 to 63 (ps)
     - 6.59
     - 8.50
     - 5.26
   * - duty step against deskew step
     - 0.96
     - 0.89
     - 1.03
   * - deskew interpolator steps at tap 0, mean of fine codes 0 to 7 (ps)
     - 5.80
     - 8.95
     - 4.23
   * - single duty steps (ps)
     - 5.4 to 6.5
     - 6.0 to 7.9
     - 4.8 to 5.6
   * - duty range, steps about code 8
     - -8.0 to +7.0
     - -8.0 to +7.0
     - -8.0 to +7.0
   * - deskew insertion at codes 0 and 63, rising edge (ps)
     - 760, 1175
     - 1024, 1568
     - 588, 917
   * - slicer clock to q used by the stand-ins (ps)
     - 240
     - 314
     - 186
   * - smallest demux setup margin (ps)
     - 273
     - 210
     - 329
   * - smallest demux hold margin (ps)
     - 254
     - 362
     - 187
   * - ck4 and ck4b hand-off, setup and hold (ps)
     - 1100 and 438
     - 623 and 771
     - 1421 and 217
   * - bit errors in 160 bits
     - 0
     - 0
     - 0
   * - clock buffer supply power (mW)
     - 0.43
     - 0.40
     - 0.46
   * - divider and demux supply power, mean of the cases (mW)
     - 0.61
     - 0.48
     - 0.60

The figures come from the clocking bench of the sign-off run of commit 6868b9c (schematic). The duty code
counts deskew codes, so its step is held to the deskew line's mean step over the whole code range, which
includes the longer step across each coarse boundary. Against the interpolator's own steps at tap 0 the
ratio is 1.09, 0.85 and 1.28 at tt, ss and ff. The duty steps are shortest at the change from code 7 to 8.
In the lane the odd slicer clock still came 74 ps (tt), 49 ps (ss) and 3 ps (ff) early against the even
one after training. Training sets the duty code from the model, which takes the settled strobe duty
cycle, while the lane's is still settling after the idle line (see the design failures).

Termination
-----------

The termination is 60 ohm at tt by design. Its spread over the corners follows the res_high_po sheet
and head resistance, and the switch adds about 16 ohm at tt.

.. list-table::
   :header-rows: 1

   * - corner
     - termination (ohm)
     - pad capacitance, pad_esd alone (fF)
     - long-channel pad mid-level (V)
   * - tt
     - 59.9
     - 199.8
     - 0.150
   * - ss
     - 73.7
     - 226.2
     - 0.162
   * - ff
     - 47.5
     - 174.8
     - 0.134

Termination and capacitance come from the pad block bench in the lane bench at each corner (schematic).
The mid-levels are the DC levels of a 40 ohm, 0.5 V driver into the termination.

Receiver noise
--------------

The model takes the input-referred noise of the slicers and of the DQS receiver from .noise runs. The
slicer figure is at the slicer input, where the slicer offsets and trim step are also given. It adds the
preamplifier's output noise at the long-channel level (pad and vref at 0.15 V) and the noise of the
slicer's own input pair, as root-sum-square. The slicer integrates its input from the clock edge until its
drains reach the latch at about 0.5 V, so both are weighted by that window (a sinc squared in frequency,
whose noise bandwidth is one over twice the window). The DQS figure is at the pad, with the receiver held
at its trip at trim code 16 and the noise taken at its mirror outputs over their whole band.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - slicer integration window (ps)
     - 110
     - 150
     - 79
   * - preamplifier noise at the slicer input (mV rms)
     - 0.76
     - 0.88
     - 0.62
   * - slicer input pair noise (mV rms)
     - 0.27
     - 0.31
     - 0.26
   * - slicer_noise_mv, at the slicer input (mV rms)
     - 0.81
     - 0.93
     - 0.67
   * - the same at the pad, through the preamplifier's gain of 2.8, 3.0 and 2.4 (mV rms)
     - 0.29
     - 0.31
     - 0.28
   * - dqs_noise_mv, at the pad (mV rms)
     - 0.59
     - 0.89
     - 0.57

The tt figures come from ``signoff sim signoff/lane.toml model --corner tt`` (schematic), which writes
them into params.toml. The ss and ff figures come from the same noise deck run alone under ngspice with
the kit's ss and ff sections and the passive corners of the limits file. Noise below 1 MHz is left out,
because it changes slowly against a 64-decision count and acts as part of the offset.

With these figures in place of the former 1 mV default, the tt model bench gave the same long-channel eye
(0.253 UI, which takes no amplitude noise) and 3 code mismatches between the logic and the model, against 2
in the sign-off run.

Trained codes
-------------

The logic trains on the case file that the model writes at each corner, and the transistor lane runs with
the codes that the logic found on the long channel. The table gives the logic's codes for bit 0 beside the
model's (lane_long bench of the sign-off run of commit 6868b9c, schematic block figures).

.. list-table::
   :header-rows: 1

   * - code (long channel, bit 0)
     - tt, logic / model
     - ss, logic / model
     - ff, logic / model
   * - strobe
     - 37 / 36
     - 45 / 45
     - 61 / 61
   * - deskew
     - 31 / 31
     - 31 / 31
     - 30 / 30
   * - duty
     - 12 / 11
     - 14 / 14
     - 11 / 11
   * - vref
     - 28 / 28
     - 34 / 35
     - 22 / 22
   * - trim even, odd, DQS
     - 16, 16, 16 / the same
     - 16, 16, 16 / the same
     - 16, 16, 16 / the same

A code one step from the model's counts as agreeing, so trained_codes is 0 at every corner, on both
channels and every bit of the corner's own cases. After training the odd slicer clock still came 74 ps
(tt), 49 ps (ss) and 3 ps (ff) early against the even one in the transistor lane, because the model and
the training take the settled strobe duty cycle and the lane's is still settling (see the design failures).

Crossed corners
---------------

The locked corners pair slow transistors with a hot, low supply and fast ones with a cold, high supply.
The specification's ranges also allow the crossings below, so each block bench was run once at each of
them with ``make crossed`` (benches/crossed.toml, outside sign-off): the slicer bench, the model bench,
which runs every block deck of the lane (pad, receivers, slicer, both lines and the strobe path in the
whole lane) and then the model and the logic on that corner's parameters, and the clocking bench.

.. list-table::
   :header-rows: 1

   * - figure
     - slow, cold
     - fast, hot, low supply
     - slow, low passives, hot
     - fast, high passives, cold
   * - transistors, supply, temperature, passives
     - ss, 1.71 V, -40 C, high
     - ff, 1.71 V, 105 C, low
     - ss, 1.71 V, 105 C, low
     - ff, 1.89 V, -40 C, high
   * - slicer residual offset (mV, nominal)
     - 0.10
     - 1.66
     - 0.29
     - 0.10
   * - termination (ohm)
     - 63.8
     - 62.1
     - 61.6
     - 59.2
   * - strobe unit (ps)
     - 66.2
     - 52.6
     - 68.7
     - 42.2
   * - eye_width_long (UI, model)
     - 0.039
     - 0.338
     - 0.102
     - 0.341
   * - sampling error after training, even and odd slicer, long channel (ps)
     - -36 and -79
     - 6 and 4
     - -14 and -59
     - 2 and 4
   * - duty code trained (bit 0)
     - 15
     - 12
     - 15
     - 7
   * - eye_width_short (UI, model)
     - 0.692
     - 0.532
     - 0.646
     - 0.517
   * - code mismatches, long / short
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - demux setup and hold margin (ps)
     - 174 and 357
     - 283 and 219
     - 210 and 362
     - 329 and 187
   * - duty step against deskew step
     - 0.86
     - 1.02
     - 0.89
     - 1.03

The model and clocking figures come from ``make crossed`` at commit efaab94, with the lines that hold
their unused units, the duty trim and the shared training rules. The slicer figures come from the same
target at commits b36dbb4 and 9c5a389, and the slicer cell has not changed since. The clocking bench has no
kit resistors or capacitors, so its figures at the crossings with passives match those of the ss and ff
corners. All figures are schematic or model estimates.

Both slow crossings close the long-channel eye at the model's 1e-12 level, although the eye itself is open
(177 ps at slow and cold). The odd slicer samples 59 to 79 ps early with the duty code at the top of its
range, so the duty distortion of the strobe path at a slow corner with a cold junction or fast passives is
more than the trim's seven steps above code 8 can take. Both cases stay listed as open (crossed_slow_cold
and crossed_slow_passives_low in the pending list). The fast crossings, the demux timing and the slicer meet
their rows at every crossing, and the logic agrees with the model on every code.

Training logic
--------------

The training logic (rtl/, SystemVerilog) trains one byte: eight DQ lanes and their DQS. ``byte_top``
runs its sequencer, time-outs and register port on the controller clock ``clk``, and its gearboxes and
PRBS7 checkers on ``rxclk`` from the byte divider. A measurement is one read burst. Between bursts the
strobe is idle, the divider is held in reset and every code walks one step a cycle towards its target.
The sequencer then releases the divider, raises ``burst_request`` and waits for the counts from rxclk,
which come back by a toggle handshake and stay still until the next request.

.. list-table:: byte_top ports (lane b in bits ``[b*W +: W]`` of a vector of width 8W)
   :header-rows: 1

   * - port
     - width
     - direction
     - meaning
   * - clk, rst_n
     - 1
     - in
     - controller clock, free-running, and asynchronous reset
   * - reg_write, reg_address, reg_write_data, reg_read_data
     - 1, 8, 16, 16
     - in, in, in, out
     - register port; read data is registered, one cycle after the address
   * - training_done, training_error
     - 1
     - out
     - end of the sequence
   * - rxclk, dqs_level, rxd
     - 1, 1, 64
     - in
     - from the lanes; rxd holds rxd0..7 of each lane
   * - words
     - 128
     - out
     - 16 decisions a bit per rxclk cycle, bit 0 earliest, even positions from the even slicer
   * - burst_request
     - 1
     - out
     - asks the controller for a read burst of PRBS7 on every DQ
   * - scan_valid, scan_deskew, scan_vref, scan_errors
     - 1, 6, 7, 11
     - out
     - one eye-scan point a pulse
   * - strobe_e, strobe_o, strobe_f
     - 40, 32, 64
     - out
     - strobe tree selects (Gray) and interpolator weight (thermometer), the same on every lane
   * - deskew_e, deskew_o, deskew_f
     - 24, 16, 64
     - out
     - deskew tree selects and weight of each lane
   * - duty, trim_e, trim_o, trim_s, vref
     - 32, 40, 40, 40, 56
     - out
     - duty, slicer and DQS receiver trims, and vref, binary
   * - odt_en, cal_dq, cal_dqs, div_rst
     - 8 each
     - out
     - controls, the same on every lane

A delay code c = 8k + f reaches a line as an even-tree leaf (k + 1) >> 1, an odd-tree leaf k >> 1, both
Gray-coded, and a weight f (k even) or 8 - f (k odd). Strobe code 69, for example, is k = 8 and f = 5, so
both trees take leaf 4 (Gray 6) and five of the eight weight lines are on.

Bring-up
~~~~~~~~

1. Assert rst_n. Every flip-flop has an asynchronous reset, so rxclk need not run.
2. Write VREF_START with the tap nearest half the settled pad level of a long run of ones (the bench
   and the model take it from the channel's pulse), and TIMEOUT and THRESHOLD_OFFSET if the reset
   values do not suit.
3. Write CONTROL with bit 0 set (and bit 2 for the termination on the long channel).
4. Answer every rise of burst_request with a read burst that carries the same PRBS7 on every DQ, and
   stop the strobe when it falls.
5. Wait for training_done or training_error, then read STATUS and the results.
6. For an eye scan, write SCAN_BIT, then CONTROL bit 1. The 8192 points come out on the scan port.

The sequence runs offset calibration (phase 1), DQS centring (2), deskew and duty (3) and vref
centring (4), and ends in done (5) or error (6). Phase 7 is the eye scan. Each phase has its own
time-out, and a burst in which rxclk does not toggle for 255 controller cycles ends the sequence at once
with timeout and strobe_dead set. On any error the codes go back to their reset values.

Offset calibration takes the 16 slicers together with cal_dq asserted, then the DQS receiver with
cal_dqs asserted and the divider held, counting dqs_level on clk. Timing training sweeps the strobe
from 0 to 255 once at VREF_START, sweeps vref at the middle of that run, then repeats the strobe sweep
at the vref centre plus and minus an offset that starts at THRESHOLD_OFFSET and grows by 2 until no
16-code byte run is left. The offset one below the first failure is then tried once, and so is the
last code of the ladder when a step of 2 would leave it. The last offset that left a run gives the byte
centre S. A bit passes a code at an offset only where it passes at both thresholds. Checker phases are
compared only within one burst, because every burst starts at its own point of the pattern, so the byte
passes where at least five such bits share one phase in the second burst. The checkers lock to any
phase, so a run a UI away from the plain run also reads as a pass, and at an offset only a run over
the plain run's codes is taken.

A byte run is void where the window of a bit that it counts starts at code 0 or is still open at
code 255, that is, where its last pass is within two codes of the end. A window of a bit that the run
does not count (a bit a UI off, for example) does not void it. The even and odd runs of each bit have
no minimum length, since at the last offset a weak bit's run can be just under 16 codes. Run centres
are kept in half codes and halves round up, so deskew is 32 + (Ce - S) and duty 8 + (Co - Ce), each
rounded once. The last vref sweep centres the run, bridged over gaps of two codes, where every live bit
that passed the phase check passes.

A bit's checker seeds from seven decisions, four of them from the odd slicer. While seeding it keeps a
state that predicts a word within two bits and reloads only otherwise, so an odd slicer that errs near
its window edge does not also void the even slicer's count.

.. list-table:: Registers
   :header-rows: 1

   * - address
     - name
     - access
     - fields
     - reset
   * - 0x00
     - CONTROL
     - write
     - bit 0 start training, bit 1 start eye scan, bit 2 odt_en, bit 3 clear write_refused
     - 0
   * - 0x01
     - STATUS
     - read
     - [2:0] phase, [4] busy, [5] done, [6] error, [7] timeout, [8] strobe_dead, [9] write_refused
     - 0
   * - 0x02
     - VREF_START
     - read, write
     - vref code of the first sweep, 0 to 127
     - 32
   * - 0x03
     - THRESHOLD_OFFSET
     - read, write
     - first centring offset in vref codes, 1 to 31
     - 2
   * - 0x04
     - TIMEOUT
     - read, write
     - time-out of each phase in units of 4096 clk cycles, 1 to 65535
     - 4096
   * - 0x05
     - SCAN_BIT
     - read, write
     - bit of the eye scan, 0 to 7
     - 0
   * - 0x08
     - STROBE
     - read
     - trained strobe code
     - 0
   * - 0x09
     - VREF
     - read
     - trained vref code
     - 32
   * - 0x0a
     - TRIM_DQS
     - read
     - [4:0] DQS receiver trim, [6:5] its flag
     - 16
   * - 0x0b
     - TRAINING_FLAGS
     - read
     - [0] timing_error, [1] fallback, [2] vref_error, [11:6] last offset used
     - 0
   * - 0x0c, 0x0d
     - MEASUREMENTS
     - read
     - bursts and DQS counts measured since reset, low and high halves
     - 0
   * - 0x10 + b
     - BIT b
     - read
     - [5:0] deskew, [9:6] duty, [10] dead, [11] clipped, [12] edge, [13] phase, [14] duty_clipped
     - 32, 8
   * - 0x18 + b
     - TRIM b
     - read
     - [4:0] even trim, [6:5] even flag, [12:8] odd trim, [14:13] odd flag
     - 16, 16

A write that would put a bad value in a register is refused, leaves the register as it was and sets
write_refused: a vref start above 127, a threshold offset of 0 or above 31, a zero time-out, a scan bit
above 7, any setting written while the sequence runs, and any write to a read-only or unknown address.

.. list-table:: Flags
   :header-rows: 1

   * - flag
     - set when
   * - trim flag 1 (low)
     - fewer than 32 ones already at trim code 0; the code stays 0
   * - trim flag 2 (high)
     - 32 or more ones still at trim code 31; the code stays 31
   * - dead
     - the bit passed at no strobe code in the first sweep, and is left out
   * - clipped
     - the deskew code wanted lies outside 0 to 63
   * - duty_clipped
     - the duty code wanted, first or after the correction, lies outside 0 to 15
   * - edge
     - the bit's even or odd run touches strobe code 0 or 255
   * - phase
     - after deskew the bit's checker phase differs from the byte's (a bit a UI off)
   * - timing_error
     - no byte run in the first sweep; the codes keep their reset values
   * - fallback
     - no offset left a 16-code byte run, or no vref run was found, so the first run is used
   * - vref_error
     - no passing vref run at the first run's centre or at the trained timing
   * - timeout, strobe_dead
     - a phase outlasted TIMEOUT, or a burst saw no strobe (strobe_dead as well)

Logic results
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - figure
     - source
   * - logic_bench
     - 0 failures
     - 0
     - Verilator bench on 18 generated cases
   * - logic_cases
     - at least 8
     - 18
     - same
   * - logic_reset
     - 0 unknown bits
     - 0
     - Icarus reset test
   * - logic_reset_coverage
     - at least 200 bits
     - 652 (every output bit, in reset and 20 cycles after)
     - same

The figures come from ``signoff sim signoff/lane.toml logic`` (no corner). The bench closes the loops
around an event model of the byte's lanes fed by each case file, with seeded Gaussian jitter and noise,
and checks every code within one step and every flag exactly. It also checks that the trained sampling
points lie inside every working bit's noise-free window, that every code moves one step at a time and only
while the strobe is idle, and that bad register values are refused. The case files in tests/cases/logic
are generated by benches/logic/make_cases.py until the model writes them. Its expected codes come from
100 seeded replays of the rules above, in which a code passes with the probability that its 64 words hold
no error. Each expected code is the median of the replays and each flag its commonest value, and an outcome that
any replay moves is listed as marginal. The simple cases are checked against answers worked by hand:
calibration at +-40 mV (codes 11 and 22), offsets beyond the trim range, stuck slicers, a dead DQ, a dead
DQS, skews and a duty error beyond range, a late bit with a duty error and a bit one UI off. Deskew is
compared as strobe plus deskew, the bit's own sampling position, because it is set against a byte centre
that may itself be a step off. One case runs alone with ``tclsh benches/logic/run_case.tcl CASEFILE``, which prints
``code_mismatches``. ``yosys -p "read_slang rtl/*.sv; synth -top byte_top"`` maps byte_top to
22262 generic cells, 3134 of them flip-flops with an asynchronous reset and none a latch.

.. list-table:: Logic bench cases (all pass)
   :header-rows: 1

   * - case
     - byte
     - what it shows
   * - healthy_hand
     - hand-style pulse and linear 6.5 ps tables, long channel
     - strobe 69 and vref 32 worked by hand
   * - calibration_40mv
     - slicer offsets of +-40 mV, DQS receiver 6 mV
     - trims 11 and 22, DQS trim 12, worked by hand
   * - offset_beyond_range
     - slicer offsets of +-130 mV
     - trims 0 and 31 with low and high flags
   * - stuck_slicer
     - even slicer stuck at 1, odd slicer stuck at 0
     - calibration cannot succeed (high and low flags), both bits dead
   * - dead_dq
     - one DQ held low
     - dead flag, the byte trains on the other seven
   * - dead_dqs
     - the strobe never toggles
     - time-out with strobe_dead, every code at its reset value
   * - skew_beyond_range
     - +-230 ps skew on two bits
     - deskew 63 and 0, both clipped
   * - duty_beyond_range
     - odd sampling instant 80 ps late
     - duty 0, duty_clipped
   * - late_bit_duty
     - +190 ps skew with a 25 ps duty error
     - Co from the odd run nearest Ce: deskew 61 and duty 4 by hand
   * - bit_one_ui_off
     - +300 ps skew
     - deskew near 1, phase flag
   * - eye_scan_hand
     - healthy byte, eye scan of bit 2
     - 8192 points, every decisive point reads as expected
   * - random_hand_0, random_hand_1
     - random skews, duty errors and offsets
     - every code within a step
   * - model_long_tt, model_short_tt
     - model pulse and tables of the tt example file, both channels
     - every code within a step
   * - model_long_slow, model_short_fast
     - the same tables stretched to the ss unit (long channel) and shrunk to the ff unit (short)
     - every code within a step
   * - model_long_random
     - model pulse, long channel, random skews and offsets
     - every code within a step

On the model's long channel the byte centre moves by two codes or more in some of the replays, because
the last offset is the one where the byte run is about 16 codes wide and noise decides whether that
offset still passes. The strobe and deskew codes of those cases are therefore listed as marginal, and
only their flags, trims, vref and the window check count there.
