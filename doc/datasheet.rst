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

1. Power up with div_rst asserted. The bias start-up lets go within 2.3 to 3.1 ns, a few tens of
   millivolts short of pbias's operating point, and pbias then settles the rest on about 1.4 pF of
   receiver tails, which takes longer (the project has no figure for that time). Between read bursts
   the DRAM pulls both DQS legs low, so the pads see a zero difference, and the DQS receiver's
   hysteresis holds the low level that the last postamble left. A burst starts with two strobe periods
   of toggling preamble and ends with half a period of postamble.
2. Release div_rst while DQS is idle on every node, after a postamble's level has reached both slicer
   clocks (up to about 5 ns after it leaves the DRAM at ss) and before the next preamble reaches the
   shared strobe. The byte divider and each bit's demux then count from the first preamble pulse, so
   every lane of the byte hands its word to the same rxclk edge. An edge that the divider takes and a
   bit's clock does not, or the other way round, moves that bit's words by one strobe period (2 UI).
3. Once pbias has settled, calibrate the DQS receiver with cal_dqs and div_rst held, then the slicer
   offsets with cal_dq.
4. Train the strobe, deskew, duty and vref codes on read bursts of PRBS7, changing codes only while
   DQS is idle.
5. Train again after the supply or the temperature has moved. The trained codes hold only near the
   supply and temperature at which training ran: the strobe reaches the slicer clocks through several
   nanoseconds of CMOS delay (more than two strobe periods at strobe code 0, see Delay codes per
   corner), while DQ reaches the slicer's sampling instant 23 to 32 ps after its pad, so a change of
   supply within the specified 5 % or of temperature after training moves the sampling point against
   the data by a large part of a UI.

The divider and the demux move a word to rxd only on strobe edges, because rxclk is the divided
strobe, so a burst's last word stays in the demux once DQS stops. Six strobe periods (12 UI) of toggling
DQS after a burst's last data bit, as a longer postamble or the next burst, bring it to rxd at every
corner: the rxclk edge that delivers a word came 10.45, 10.19 and 10.66 UI (tt, ss, ff) after the word's
last bit left the DRAM model in the lane runs of the sign-off runs of cbfc3c6, 5cd8e50 and 513ba11, and at most
11.99 UI at ss in the run of 6868b9c, and each rxclk edge comes from a strobe edge sent before it. With half a period
of postamble alone, lane decks run outside the lane bench ended with the burst's last bits still in the
demux at tt, ss and ff. The lane bench sends eight strobe periods after the last bit that it compares,
and the logic keeps a training burst running until its counts are in (see Training logic).

.. list-table:: Word timing at rxd (schematic, the lane runs of the sign-off runs of 5cd8e50 and 513ba11, which agree)
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - latency, end of a word's last bit at the DRAM model to the rxclk edge that delivers it, both runs (UI)
     - 10.455 and 10.453
     - 10.191 and 10.189
     - 10.665 and 10.664
   * - rxd settled before an rxclk edge, smallest (ns)
     - 2.021
     - 2.022
     - 2.031
   * - rxd held after an rxclk edge, smallest (ns)
     - 1.904
     - 1.868
     - 1.938

In the sign-off run of 6868b9c the two runs at ss differed in latency by one strobe period (11.99 and
9.98 UI), because the run whose strobe starts a bit later lost one more strobe pulse at the start of the
burst (see the design failures). The bench refuses such a pair, since a byte's lanes must deliver a bit
equally late.

Results against the specification
---------------------------------

Figures are from the sign-off run that ``.ci/run`` made on a clean clone (``signoff run signoff/lane.toml``, commit cbfc3c6), at the corner named, except the delay rows, which come from partial runs of the delay bench outside sign-off. Every row that this run and the run of efa75c1 share gave the same figure in both. A transistor figure is schematic (junction areas and estimated wire loads, no layout). A model figure is an estimate at 1e-12 with 2 ps rms random jitter on DQ and on DQS and both neighbours switching.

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
     - 0 errors in 254 bits (met), with one lane's loads on the shared nets; in its byte the lane fails it at tt (byte_loads); a burst loses bits at its start where a 1 follows the idle low and a run of zeros, before the bits compared (burst_start)
     - schematic, tt, codes found by the logic
     - lane_long at tt
   * - prbs_long
     - 0 bit errors at every corner
     - 0 errors in 254 bits at tt, ss and ff, both runs of a corner at the same latency (10.45, 10.19 and 10.66 UI) (met), with one lane's loads on the shared nets; in its byte the lane fails it at tt (byte_loads); a burst loses bits at its start where a 1 follows the idle low and a run of zeros, before the bits compared (burst_start)
     - schematic
     - lane_long
   * - prbs_long_bits
     - at least 254 bits
     - 254 at every corner, all 254 pairs of position and slicer (met)
     - schematic
     - lane_long
   * - strobe_range
     - at least 560 ps
     - 1760.9 ps at tt (positions 0, 1, 15, 16, 31) and 2234.5 ps at ss (positions 0, 1, 31, refused by the first-burst check); ff not run
     - schematic
     - delay bench (``make delay``), decks of 1df1f71, partial, pending
   * - strobe_step
     - at most 16 ps
     - 5.4 to 8.3 ps at tt over codes 0 to 15 with the fifth pulse first; 15.8 ps (tt) and 126.1 ps (ss) in the runs of 1df1f71, which timed early pulses
     - schematic
     - delay bench, decks of 73839e1 and 1df1f71, partial, pending
   * - strobe_monotonic
     - no negative step
     - +5.37 ps at tt over codes 0 to 15 (73839e1); -2.85 ps (tt) and -64.7 ps (ss) in the runs of 1df1f71
     - schematic
     - delay bench, partial, pending
   * - deskew_range
     - at least 150 ps
     - 434.7 ps at tt and 559.6 ps at ss; ff not run
     - schematic
     - delay bench, decks of 1df1f71, partial, pending
   * - slicer_residual_offset
     - at most 12 mV
     - 4.79 mV worst of 30 mismatch samples a corner, at ff (4.20 mV at tt, 3.61 mV at ss), for the nearer to zero of the two trim codes either side of zero. The logic's rule (``offset_calibration``) keeps the first code that decides zero unless the code below it counted nearer 32 ones, which with the slicer's noise against the trim step happens only where that code's threshold lies within a millivolt or two of zero, so the logic can leave up to about one trim step: 7.39 to 7.51 mV (tt), 6.63 to 6.74 mV (ss) and 8.21 to 8.34 mV (ff) over the same samples
     - schematic, tt, ss and ff
     - slicer bench; the trim step and the tt and ss residuals from the same bench at fd11346, which gave the same 4.79 mV at ff
   * - eye_width_long
     - at least 0.3 UI
     - 0.306 (tt), 0.267 (ss), 0.307 (ff) UI (not met at ss); 0.287, 0.129 and 0.323 UI with the first preamplifier
     - model estimate
     - model bench (see DQ preamplifier in the model)
   * - eye_width_short
     - at least 0.3 UI
     - 0.482 (tt), 0.595 (ss), 0.462 (ff) UI (met); 0.503, 0.616 and 0.491 UI with the first preamplifier
     - model estimate
     - model bench
   * - trained_codes
     - 0 mismatches
     - 0 (tt), 0 (ss), 0 (ff) (met)
     - logic on the model's case files
     - model bench
   * - energy
     - at most 5 pJ/bit
     - 4.95 pJ/bit (met), with one lane's loads on the shared nets; in its byte the lane draws more than 5 pJ/bit at tt (byte_loads); 5.27 pJ/bit in the sign-off run of 8f07c54, before the faster preamplifier and the later div_rst release; the breakdown by block is not printed
     - schematic, tt
     - lane_long at tt
   * - model_agreement
     - at most 20 %
     - 8.96 % (tt, transistor 296.6 ps, model 323.2 ps), 4.78 % (ss, 310.0 and 324.8 ps), 11.72 % (ff, 293.5 and 327.9 ps) (met)
     - schematic and model
     - lane_long
   * - demux_setup_margin, demux_hold_margin
     - at least 100 ps
     - setup 219.9, 138.6, 291.8 ps and hold 286.4, 367.8, 130.9 ps (tt, ss, ff)
     - schematic, real slicers at 15 mV, two-rail deskew line and clock buffer
     - clocking bench
   * - duty_step
     - 0.8 to 1.2 of the deskew line's mean code step
     - 0.931 (tt), 0.871 (ss), 0.995 (ff)
     - schematic
     - clocking bench
   * - clocking_bits
     - 0 bit errors
     - 0 in 160 bits at each corner
     - schematic, real slicers at 15 mV
     - clocking bench
   * - dqs_residual_offset, dqs_idle_hold
     - at most 3 mV, no sample leaving its level
     - 1.78 mV worst residual and no sample leaving its level at the calibrated code, tt (22 of 60 idle gaps left their level at the reset code 16, a figure with no row)
     - schematic, 30 mismatch samples a corner
     - dqs_receiver bench
   * - logic_bench, logic_cases
     - 0 failures, at least 8 cases
     - 0 failures in 36 cases
     - Verilator
     - logic bench
   * - logic_reset, logic_reset_coverage
     - 0 unknown bits, at least 200 checked
     - 0 unknown of 652 bits, and every code output at its reset value
     - Icarus
     - logic bench
   * - flow rows
     - 
     - not built
     - 
     - pending

Rows not met yet are listed in signoff/pending with their reasons. Energy excludes the termination, which draws from the pad, and the synthesised logic. The lane decks of this run carry one lane's loads on the shared strobe, ck4 and ck4b. On the two-rail lines the lane draws 4.95 pJ/bit at tt with the trained strobe code 47 (5.27 pJ/bit at code 50 in the run of 8f07c54), against 4.48 pJ/bit on the first lines, because the tap trees toggle off the selected path and the DQS receiver draws a little more. Every compared bit was right at every corner. In its byte and at the start of a burst the lane fails rows that this run meets, as the prbs_long, prbs_long_typical and energy rows above say (byte_loads and burst_start on the pending list). The odd slicer clock's timing after training is under Trained codes. With div_rst released at 6 ns and the first data bit at 7 ns the DQS path deck at ss (``make dqs_start``, schematic) carries the first strobe pulse of a burst to both slicer clocks in both DQS positions, although the complement tap trees narrow it (see the design failures). trained_codes counts codes that the logic and the model set more than one step apart, or flags that differ, on the corner's own long and short cases.

Sign-off run time
-----------------

CPU seconds of each bench's decks in the sign-off run of 513ba11 (``.ci/run`` on a clean clone, 8 cores,
nothing else running, 1:30:54 wall, at most 19,444 MiB of the machine's memory in use), as the benches
print them (cpu_s), with the largest deck of each. The logic bench's Verilator processes and signoff's
own deck benches (slicer at three corners and dqs_receiver at tt, 30 samples each, 10 to 20 CPU s a
sample) are not counted.

.. list-table::
   :header-rows: 1

   * - bench
     - tt
     - ss
     - ff
     - largest deck (MiB)
   * - lane_long, its own block decks included
     - 7110
     - 7278
     - 8447
     - 3094 (lane deck)
   * - model, its own block decks
     - 1674
     - 1904
     - 2464
     - 2486 (DQS path deck)
   * - clocking
     - 1321
     - 1269
     - 1496
     - 1875

That is about 550 CPU minutes for these benches, so on eight cores the run can take no less than about
70 minutes even with perfect packing, against the 40 minutes and 8 GB asked. Each lane deck holds
3.09 GiB (the kit's models are copied for every MOSFET, see the design failures) and took 2560 to 2750
CPU s here, and the six of them ran side by side in the 19000 MiB pool. The sign-off run of 5cd8e50, on
the same circuits and decks but the receiver deck's triangle, took 43:17 wall with at most 20,073 MiB in
use and printed about half these CPU seconds (lane_long 3453, 3462 and 3740, model 706, 717 and 892,
clocking 496, 448 and 567, a lane deck 1384.5 CPU s at tt), with the same figures to the printed digit;
the sign-off run of cbfc3c6 printed CPU seconds close to those above. The cause of the difference is not
traced.

The model and lane_long benches of a corner each run their own block decks (about 1700 to 2300 CPU s a
corner), because benches share no results. The delay bench, which times every strobe code, runs
outside sign-off (about 8 CPU hours at tt and 17 at ss a corner, see Delay bench).

Delay codes per corner
----------------------

The model takes each code's delay from the block decks that the lane bench runs at the corner. The DQS
path deck drives the DRAM model's burst through the long channel's DQS pair into the pads, the receiver,
both two-rail lines at strobe code 0 and deskew 32, the clock buffer and two slicers as loads, with every
unit of the strobe line running, and times every tap and both slicer clocks on a settled burst pulse. The
interpolator steps come from each line alone at tap 0. A code's delay is its tap delay plus the step of
its weight. The table summarises the parameter files of the lane_long bench in the sign-off run of
2b1caf8 (schematic).

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - DQS pad to even slicer clock, strobe code 0, deskew 32, as the deck's edge chain reads it (ps)
     - 1420
     - 1155
     - 1912
   * - DQS pad to odd slicer clock, the same codes (ps)
     - 1417
     - 1148
     - 1910
   * - coarse unit of the strobe line (ps)
     - 54.9
     - 70.4
     - 44.1
   * - strobe range, codes 0 to 255, even and odd tables (ps)
     - 1750 and 1770
     - 2239 and 2278
     - 1407 and 1418
   * - steps within a tap pair, both tables (ps)
     - -0.6 to 8.3
     - 0.8 to 9.7
     - 5.3 to 6.3
   * - steps across a coarse boundary, even and odd tables (ps)
     - -1.4 to 13.2 and 0.9 to 26.1
     - -10.1 to 29.4 and -3.0 to 49.6
     - -0.5 to 4.0 and -0.2 to 12.4
   * - deskew range, codes 0 to 63, even and odd tables (ps)
     - 436 and 437
     - 545 and 585
     - 350 and 350
   * - duty trim step (ps)
     - 6.43
     - 7.74
     - 5.52
   * - DQ pad to the slicer's sampling instant, before its clock edge (ps)
     - 26.8
     - 32.0
     - 23.2

The pad-to-clock delays are short by whole strobe periods. The deck follows an edge from node to node,
each the first after the node before it, and the path at code 0 holds more than two strobe periods (see
the design failures). The model's eye and codes are periodic in the strobe period and do not move by it.
The composed tables are the model's, not the strobe rows: their boundary steps apply the interpolator
steps of tap 0 to every tap pair. The delay bench below times every tap pair's weights and is the one
meant for strobe_step and strobe_monotonic. The whole tables are in each run's params.toml.

Delay bench
-----------

The delay bench (``benches/delay.tcl``, ``make delay`` on ``benches/delay.toml``) times every strobe
code on both edges on its own, with nothing composed from taps and weights. It drives the lines as the
lane does: the DRAM model's DQS pair (40 ohm, 0 to 0.5 V open circuit a leg, 60 ps edges) runs through
the long channel to the pads with the termination on, the DQS receiver drives the strobe line, and the
shared strobe carries this lane's deskew line, the byte's seven other deskew inputs (``hier/byte.spice``,
on a supply of their own), the divider and the level mux. The byte's stage-two flops are left off ck4
and ck4b in the timing decks, since they load no strobe net.

Each coarse position is set while the lines are idle, and the first strobe edge comes 2.4 ns later, so
the group enables have settled. The weights are then stepped every 2 ns on the running strobe, each
change in the low phase of the line's input, where the code latches are open. Each code is timed on its
first rising and falling edge whose four tree roots all switch at least 0.25 ns after the change, and
the bench fails if a root of that edge switches after the next change. No pulse before the seventh of a
burst is timed, because through the channel and the receiver the early pulses of a burst leave the line
early (8 ps at tt and about 120 ps at ss on the second pulse). Every deck opens with a 15 ns idle lead
and an untimed copy of its first burst, which must agree with the first timed burst within 1 ps. The
deskew line is timed at one code a position, 32 codes with 0, 63 and both sides of every coarse
boundary. A code-step deck steps the strobe 7 to 8 and 15 to 16 with edges in flight, with the byte's
stage-two flops on ck4 and ck4b, and counts pulses at the divider and the strobe output. The bench also
builds the model's table from the taps at position 31 and the weights at positions 0 and 15, and prints
its worst error against the directly timed codes.

The bench is four code decks of 257 to 308 simulated ns and the code-step deck, about 1170 ns at tt
and 1240 ns at ss. A deck costs 24 CPU s a simulated ns at tt and 49 at ss here and holds about 2.7 GB,
so a corner takes about 8 CPU hours at tt and 17 at ss. That is far past a sign-off run, so the bench
runs outside sign-off, and it has not run whole at any corner. The partial runs below are on the
schematic.

.. list-table::
   :header-rows: 1

   * - run
     - codes timed
     - strobe range (ps)
     - largest and smallest step (ps)
     - deskew range (ps)
     - table error (ps)
     - copy against first burst (ps)
     - CPU s, peak MB
   * - tt, decks of 1df1f71, positions 0, 1, 15, 16 and 31
     - 40
     - 1760.9
     - 15.8 and -2.85
     - 434.7
     - -30.6
     - -0.94
     - 3740, 2732
   * - ss, decks of 1df1f71, positions 0, 1 and 31
     - 24
     - 2234.5
     - 126.1 and -64.7
     - 559.6
     - -214
     - -4.61 (refused)
     - 5665, 2720
   * - tt, decks of 73839e1, positions 0 and 1
     - 16
     - no figure
     - 8.28 and 5.37
     - no figure
     - no figure
     - -0.25
     - 1969, 2720

The decks of 1df1f71 timed each position's first code on the second pulse of its burst, which left the
line early, and that gave the large steps of both runs and the -2.85 ps at the step from code 7 to 8 at
tt. With the fifth pulse first (73839e1) the steps over codes 0 to 15 at tt were 5.4 to 8.3 ps rising
and 6.4 to 8.1 ps falling. The committed decks time from the seventh pulse and have not run. The table
error at tt comes mostly from the first tap pair: taps 0 and 1 lie 45.7 ps apart while codes 0 to 8
span about 60 ps. The code-step deck has not run. The last figure for a step in flight is the old
bench's at cd2ca66 (tt): the strobe edge moved 38 ps on the step 7 to 8.

Clock buffer, divider and demux
-------------------------------

The clocking bench runs one bit's clocking path on transistors from the strobe to the logic's word. A
1 GHz strobe source with 50 ps edges drives, through 100 ohm, a rail splitter and the interpolator at
code 0 onto the shared strobe, as the strobe line ends, and a second rail splitter gives the divider its
rails as in the lane. The deskew line takes the shared strobe and feeds the clock buffer through its own
rail splitter, and the clock buffer clocks two slicers (trims at 16) whose outputs drive the demux. The
slicers see PRBS7 at 15 mV differential on a 0.5 V common mode through 1 kohm on each side, which stands
for the preamplifier's output resistance, with 100 ps ramps. Each bit is centred 30 ps after its slicer
clock's rising crossing, as the insertion deck and the duty deck time the clocks, because the slicer's
input stage switches on with clkb. The divider's reset is released while the strobe is still idle.

The bench first times the clock buffer's duty trim over its 16 codes, the deskew interpolator from fine
code 0 to 7 at coarse tap 0, and the insertion from the strobe source to each slicer clock at deskew
codes 0 and 63, with a slicer on every clock. It then runs 40 compared bits after 8 ns of settling in
each of four cases (deskew 0 and 63, duty 0 and 15). A margin is the time from a flop's last data change
to its clock edge (setup) or from the edge to the next change (hold), the smallest over the four cases.
The phase flop's hold is its own clock to q, since it toggles. The slicer clock to q is the longest time
from a slicer clock's rising edge to the change of its output.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - duty step (ps)
     - 6.43
     - 7.74
     - 5.52
   * - deskew step, mean over codes 0 to 63 (ps)
     - 6.57
     - 8.47
     - 5.24
   * - duty step against deskew step
     - 0.98
     - 0.91
     - 1.05
   * - deskew interpolator steps at tap 0, mean of fine codes 0 to 7 (ps)
     - 5.80
     - 8.95
     - 4.23
   * - single duty steps (ps)
     - 5.4 to 6.7
     - 5.9 to 8.2
     - 5.0 to 5.7
   * - duty range, steps about code 8
     - -8.0 to +7.0
     - -8.0 to +7.0
     - -8.0 to +7.0
   * - strobe source to even slicer clock at deskew codes 0 and 63 (ps)
     - 1439, 1850
     - 1935, 2475
     - 1115, 1441
   * - slicer clock to q at 15 mV, longest (ps)
     - 257
     - 333
     - 201
   * - smallest demux setup margin (ps)
     - 261
     - 220
     - 314
   * - smallest demux hold margin (ps)
     - 286
     - 276
     - 210
   * - ck4 and ck4b hand-off, setup and hold (ps)
     - 1021 and 510
     - 505 and 882
     - 1367 and 267
   * - bit errors in 160 bits
     - 0
     - 0
     - 0
   * - clock buffer supply power (mW)
     - 0.45
     - 0.41
     - 0.48
   * - divider and demux supply power, mean of the cases (mW)
     - 0.66
     - 0.58
     - 0.68
   * - bench CPU time, every deck (s)
     - 1207
     - 1024
     - 1413

The figures are schematic and come from the clocking bench, run one corner at a time with
``signoff sim signoff/lane.toml clocking --corner CORNER -j 2`` at commit 0ce1098. Every demux margin and
the bit count meet their rows at every corner. The smallest setup margin is the even_second flop's at ss
(deskew 0, duty 15), and the smallest hold margin is the phase flop's own clock to q at ff. The duty code
counts deskew codes, so its step is held to the deskew line's mean step over the whole code range, which
includes the longer step across each coarse boundary. The odd slicer clock's timing in the lane after
training is given under Trained codes.

Each demux deck holds the deskew line, clock buffer, two slicers, divider and demux in about 1.3 GB, and
the insertion deck with two lines and four slicers in about 1.6 GB. The bench runs two decks at once, so
on a quiet machine its wall time is about the insertion deck and the two longer demux decks, 11 minutes
at tt and 13 at ff from the CPU times below, within half of its 30-minute time-out. The runs above took
14.4, 13.6 and 20.2 minutes (tt, ss, ff) on the shared machine at a load average near 12 on 8 cores.
CPU time and peak resident memory of each deck:

.. list-table::
   :header-rows: 1

   * - deck
     - tt
     - ss
     - ff
   * - deskew_insertion
     - 177 s, 1586 MB
     - 129 s, 1586 MB
     - 171 s, 1586 MB
   * - duty_step
     - 22 s, 157 MB
     - 16 s, 157 MB
     - 26 s, 156 MB
   * - fine_deskew
     - 43 s, 560 MB
     - 36 s, 559 MB
     - 35 s, 560 MB
   * - demux_0_0, demux_0_15
     - 261 s and 254 s, 1345 MB
     - 210 s and 204 s, 1345 MB
     - 288 s and 304 s, 1345 MB
   * - demux_63_0, demux_63_15
     - 228 s and 222 s, 1344 MB
     - 213 s and 216 s, 1345 MB
     - 288 s and 300 s, 1344 MB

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

DQ preamplifier
---------------

The DQ preamplifier is a PMOS pair with poly loads on a tail of 38 bias units (0.87 mA at tt). The pad
reaches its gate through an NMOS pass switch that opens in calibration, and vref reaches the other gate
through a copy of that switch held on, so both gates see the same series RC. Each output drives the
inputs of both slicers.

.. list-table::
   :header-rows: 1

   * - device
     - size
     - reason
   * - input pair
     - 40/0.15 um in four fingers a side, two shared drain stripes (6 um2)
     - gain at least 2.1 at ff with the same tail and loads, and light drains
   * - pad switch and its vref copy
     - 5/0.15 um NMOS
     - about 100 ohm at 0.15 V, a pole near 13 GHz at ss into the pair's gate
   * - loads
     - res_high_po 1.41 x 3.8 um (1.1 kohm)
     - output common mode near 0.5 V, where the slicers were sized
   * - tail
     - 38 x 4/0.5 um
     - 0.87 mA from the shared bias

The first preamplifier had four separate 16/0.15 um devices a side (9.6 um2, chosen for offset) and a
2 um pad switch. That area is not needed for offset: with cal_dq both preamplifier inputs are tied to
vref, so the slicer calibration trims the preamplifier's offset along with the slicer's own. The
large pair made the preamplifier slow in two places. Its gate capacitance behind the pad switch gave
a pole at 4.9 GHz at tt and 3.1 GHz at ss, a quarter to a third of the step delay, and its eight
separate drains held about 20 fF of the 46 fF on each output at tt. The two slicer inputs are the
other large load, 21 fF while the slicers are in reset and 53 fF once they have decided. The present
pair has 0.6 times the gate area, its four fingers share two drain stripes, and the pad switch is
2.5 times wider, which still leaves the pad with less capacitance than before (251.8 against 257.0 fF
at tt with the termination on).

.. list-table:: First and present preamplifier (schematic, ``benches/blocks/preamp_speed.sp``)
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - small-signal gain, pad to output
     - 2.79 and 2.43
     - 2.99 and 2.59
     - 2.40 and 2.12
   * - -3 dB bandwidth, pad to output (GHz)
     - 2.82 and 5.16
     - 1.91 and 3.82
     - 4.38 and 7.42
   * - pole of the pad switch into the gate (GHz)
     - 4.88 and 18.1
     - 3.14 and 12.8
     - 7.57 and above 20
   * - -3 dB bandwidth, gates to output (GHz)
     - 4.06 and 5.72
     - 2.93 and 4.36
     - 6.10 and 8.00
   * - long-channel step, pad to gate crossing, rising and falling (ps)
     - 24.7, 25.1 and 7.3, 7.9
     - 38.6, 36.8 and 10.2, 11.2
     - 16.9, 17.4 and 5.1, 5.5
   * - long-channel step, gate to output crossing, rising and falling (ps)
     - 63.4, 53.2 and 42.9, 37.1
     - 76.8, 70.2 and 51.5, 47.0
     - 43.8, 37.8 and 33.4, 29.1
   * - capacitance on one output, slicers in reset (fF)
     - 45.7 and 36.5
     - 47.5 and 36.4
     - 46.8 and 38.5
   * - of which the preamplifier alone (fF)
     - 23.4 and 14.6
     - 26.0 and 15.2
     - 22.8 and 15.2
   * - output resistance (ohm)
     - 934 and 958
     - 1134 and 1153
     - 744 and 771
   * - output common mode (V)
     - 0.506 and 0.503
     - 0.567 and 0.564
     - 0.450 and 0.448
   * - supply current (mA)
     - 0.877 and 0.873
     - 0.841 and 0.836
     - 0.925 and 0.921

Each cell gives the first preamplifier's figure, then the present one's. The deck (commit 89f429c) was
run alone under ngspice with the kit's sections for the corner (ss with high passives at 1.71 V and
105 C, ff with low passives at 1.89 V and -40 C), on the cells of commit d752436 (first) and 5c3512d
(present). The pad sits at the long channel's mid-level through 40 ohm with the termination on. The
output capacitance is read from a test current into one output at 500 MHz, so it counts the pair's
gate-drain overlap as the output sees it. Of the rest, the wire estimate is 3 fF, one load resistor 0.4 to 0.5 fF, and the two
slicer inputs (taken apart in the same deck) 20.5 to 22.1 fF in reset and 51.9 to 53.9 fF decided.
The step rows split the long-channel step of the model's deck at the crossing of the two gates, with
the slicers clocked. The deck costs 77 to 103 CPU seconds and 0.58 GB a corner.

DQ preamplifier in the model
----------------------------

The model takes the DQ preamplifier from a transient deck (``benches/blocks/preamp.sp``) in the
conditions the lane gives it. The pad is driven through 40 ohm with 20 ps edges from 0 to 0.5 V, with the
termination on for the long channel and off for the short one, and vref sits at the pad's mid-level. The
preamplifier drives two slicers at trim code 16 on complementary 1 GHz clocks from kit inverters, and the
bias comes from the bias cell. Each channel gets one rising and one falling pad step about 0.3 ns ahead
of a slicer clock edge, as a bit boundary is in the lane.

The model refers each recorded step to the pad on its own, as the output's slope over the pad's slope in
frequency, so the slicers' kickback stays in the response as measured. A driver bit is a rising ramp
step at 0 and a falling one at one UI, and with s_r and s_f the rising and falling receivers' responses
to a unit ramp step at the pad, its pulse at the slicer input is

   p(t) = 0.5 V x (s_r(t) - s_f(t - UI))

on top of the channel's pad response. When the two steps are equal this is the linear pulse. Both steps
join the same two settled levels, so they share one DC gain, the mean of the two. Crosstalk from the
neighbours is small beside the victim's own swing, and it goes through the mean of the two responses.

The DQ path delay is found in the same deck. A lone pad step is moved against the even slicer's clock
edge until the slicer's decision at that edge flips, and the delay is the clock edge less the pad
crossing at the flip, averaged over both polarities. It replaces the preamplifier's delay into 8 fF
less the slicer deck's aperture (61.4 less 103.7 ps at tt). A negative delay means that the pad is
sampled after the clock edge. The model takes the long channel's mean preamplifier delay out of both
channels' pulses, so the short channel keeps its own extra delay in its pulse.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - long channel: vref (V) and pad swing (mV)
     - 0.150 and 299.8
     - 0.162 and 324.2
     - 0.136 and 271.2
   * - long channel: delay on a rising and a falling step (ps)
     - 50.8 and 45.2
     - 61.8 and 58.2
     - 38.4 and 34.4
   * - short channel: delay on a rising and a falling step (ps)
     - 57.2 and 48.5
     - 67.9 and 62.2
     - 43.6 and 36.2
   * - gain at the operating swing, long and short channel
     - 2.37 and 2.28
     - 2.38 and 2.29
     - 2.09 and 2.02
   * - kickback on the settled output, long and short channel (mV)
     - 31.9 and 54.7
     - 32.1 and 42.9
     - 26.7 and 53.5
   * - DQ path delay on a rising and a falling step (ps)
     - -54.1 and -61.8
     - -75.3 and -82.1
     - -41.4 and -46.1
   * - DQ path delay, mean (ps)
     - -57.9
     - -78.7
     - -43.8

The figures come from ``signoff sim signoff/lane.toml model`` at tt, ss and ff on the cells of commit
5c3512d (schematic). The first preamplifier (cells of d752436, the same bench at tt) gave 88.6 and
79.0 ps on the long channel's steps at a gain of 2.69 and a mean DQ path delay of -26.8 ps, and at ss
a mean of 111.5 ps (the same bench on d752436). The DQ path delay is now
more negative because the pad is sampled through a faster preamplifier and the slicer's aperture
stays the same.

The pad capacitance that the model takes is that of the DQ pad with the termination on, the
preamplifier with its cal switches and its two slicers (clocks low) attached, at 1 GHz. At tt it is
251.8 fF (257.0 fF with the first preamplifier), against 199.8 fF for pad_esd alone. With the
termination off it reads 288.6 fF (293.8 fF before), because the legs then reach the switch's own
capacitance, and the DQS true pad with its receiver reads 227.3 fF. At ss the same figures are
282.9 fF with the receivers, 226.2 fF alone, 321.5 fF with the termination off and 257.2 fF on the
DQS pad, and at ff 222.0, 174.8, 256.8 and 199.1 fF. The model uses the one figure for DQ and DQS and
for both channels.

With the present preamplifier the model bench gives the results below, against the first one.

.. list-table::
   :header-rows: 1

   * - row
     - tt, first
     - tt, present
     - ss, first
     - ss, present
     - ff, present
   * - eye_width_long (UI, model)
     - 0.287
     - 0.306
     - 0.129
     - 0.267
     - 0.307
   * - eye_width_short (UI, model)
     - 0.503
     - 0.482
     - 0.616
     - 0.595
     - 0.462
   * - trained_codes (mismatches, long and short)
     - 0
     - 0
     - 0
     - 0
     - 0

The present figures come from ``signoff sim signoff/lane.toml model`` on the cells of commit 5c3512d at
each corner (schematic block decks, model estimate for the eyes). The first preamplifier's come from
the same bench on d752436 at tt and ss. At ff the first
preamplifier gave 0.323 UI on the long channel in the sign-off run of 2b1caf8, so ff loses 8 ps there
with the faster preamplifier (the slicers sit 8 and 11 ps late), and still meets 0.3 UI. At tt the model lists five
deskew codes of the long case as marginal (noise moves them by more than a step in over 1 % of its
draws), against none before, and the logic still set every code as the model did. The short channel
loses about 11 ps at tt and ss although its opening grew (392.8 against 377.8 ps at tt), because its
trained sampling points sit further from the centre (73 and 76 ps late at tt, against 59 and 63 ps).

Long-channel eye by cause
-------------------------

``python3 -m model.breakdown PARAMS --channel long`` takes the causes out of the long-channel eye one
at a time, so the steps add up to the trained width. It starts from the channel alone (ideal
preamplifier gain, quiet neighbours, no jitter, best threshold) and adds the measured preamplifier, the
neighbours' crosstalk, the random jitter, the trained threshold and last the trained sampling points.
Every opening is the widest at 1e-12. A speed-up s replaces the preamplifier's responses H(f) by
H(f / s), so every edge and tail is s times shorter and the gain stays, and the model trains again on
it. The codes are taken at their median over 100 noise draws, as the model bench takes them, because
one vref code moves the trained width by about 20 ps at tt.

.. list-table::
   :header-rows: 1

   * - step (ps)
     - tt
     - ss
   * - opening with an ideal preamplifier, quiet neighbours, no jitter
     - 257.6
     - 267.0
   * - measured preamplifier
     - -27.7
     - -66.1
   * - crosstalk of both neighbours
     - -63.3
     - -89.9
   * - random jitter, 2.83 ps rms
     - -5.3
     - -3.7
   * - opening at the best threshold
     - 161.4
     - 107.4
   * - trained threshold
     - -3.9
     - +0.6
   * - trained sampling points
     - -14.1
     - -43.6
   * - trained width (eye_width_long)
     - 143.5 (0.287 UI)
     - 64.3 (0.129 UI)
   * - sampling error, even and odd slicer
     - -7.0 and -3.7
     - -21.8 and -21.1
   * - of which the pass windows at the offset thresholds
     - -8.0 and -7.7
     - -27.3 and -27.1
   * - of which the codes
     - +1.0 and +4.0
     - +5.5 and +6.0
   * - trained width, preamplifier 1.1, 1.2 and 1.3 times faster
     - 149.7, 163.9 and 167.4
     -
   * - trained width, preamplifier 1.25, 1.5 and 2 times faster
     -
     - 108.3, 142.7 and 133.1
   * - trained width, crosstalk halved
     - 174.0
     - 133.2
   * - trained width, neighbours carrying their own shift of the pattern in training
     - 121.0
     - 75.1

The parameters come from ``signoff sim signoff/lane.toml model`` at commit d4d2ca9 at tt and ss
(schematic block decks), and the figures from ``python3 -m model.breakdown`` at commit 4c55ba9 (model
estimate). ff was not run. At tt the eye has room for 0.3 UI at its best threshold (0.323 UI), and
what is lost is the centring and the threshold. At ss the eye is under 0.3 UI before any training,
mostly from crosstalk through a preamplifier that is slower than at tt. With an ideal preamplifier gain
the same neighbours cost about 53 ps at tt and 57 ps at ss, so a faster preamplifier buys back part of
the crosstalk as well as its own ISI. The widths after a speed-up do not grow steadily, because each training lands on its
own codes.

The table above is for the first preamplifier. With the present one (cells of 5c3512d) the same steps
read as below.

.. list-table::
   :header-rows: 1

   * - step (ps)
     - tt
     - ss
   * - opening with an ideal preamplifier, quiet neighbours, no jitter
     - 257.6
     - 267.0
   * - measured preamplifier
     - -14.8
     - -28.6
   * - crosstalk of both neighbours
     - -63.2
     - -75.5
   * - random jitter, 2.83 ps rms
     - -4.8
     - -5.1
   * - opening at the best threshold
     - 174.9
     - 157.8
   * - trained threshold
     - -0.3
     - +1.8
   * - trained sampling points
     - -21.5
     - -26.2
   * - trained width (eye_width_long)
     - 153.1 (0.306 UI)
     - 133.4 (0.267 UI)
   * - sampling error, even and odd slicer
     - -10.8 and -6.9
     - -13.1 and -11.6
   * - of which the pass windows at the offset thresholds
     - -5.3 and -5.4
     - -18.6 and -19.1
   * - of which the codes
     - -5.5 and -1.5
     - +5.5 and +7.5
   * - trained width, preamplifier 1.1, 1.2, 1.3 and 1.5 times faster still
     - 164.1, 167.7, 168.4 and 181.7
     - 130.0, 135.9, 132.4 and 128.0
   * - trained width, crosstalk halved
     - 193.4
     - 200.2
   * - trained width, neighbours carrying their own shift of the pattern in training
     - 141.8
     - 154.3

The parameters come from ``signoff sim signoff/lane.toml model`` on 5c3512d at tt and ss (schematic
block decks), and the figures from ``python3 -m model.breakdown`` at commit 89f429c (model estimate,
the model's code as at d752436). The preamplifier now costs 15 ps at tt and 29 ps at ss, and the
neighbours cost 14 ps less at ss than before. At ss the eye at its best threshold (157.8 ps, 0.316 UI)
has room for 0.3 UI, and what is lost is the centring: both slicers sit 12 to 13 ps early. A still
faster preamplifier does not buy it back at ss, while training with uncorrelated neighbours would
(0.309 UI), as described for R3-21 in the design review.

Receiver noise
--------------

The model takes the input-referred noise of the slicers and of the DQS receiver from .noise runs. The
slicer figure is at the slicer input, where the slicer offsets and trim step are also given. It adds the
preamplifier's output noise at the long-channel level (pad and vref at 0.15 V) and the noise of the
slicer's own input pair, as root-sum-square. The slicer integrates its input from the clock edge until its
drains reach the latch at about 0.5 V, so both are weighted by that window (a sinc squared in frequency,
whose noise bandwidth is one over twice the window). The DQS figure below is the former receiver's, at the
pad, with the receiver held at its trip at trim code 16 and the noise taken at its mirror outputs over
their whole band. The present receiver's figure, taken the same way with a zero difference at the pads
while its rails are latched, is given under DQS receiver.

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

DQS receiver
------------

The DQS receiver is a PMOS-input pair with resistor loads, one mirror amplifier for each rail and CMOS
rail drivers, so strobe_t and strobe_c are complementary CMOS levels. A 5-bit current DAC steers
binary-weighted units into one load or the other (offset binary, 16 is zero trim, a higher code raises
the threshold). Offset calibration runs with cal asserted, which opens the pads and ties both inputs to
vref.

Between read bursts the DRAM model pulls both legs low, so the receiver sees a zero difference at 0 V
common mode. To keep that from toggling the strobe line, the divider and the demux, the receiver has
hysteresis: a weak latch across the rails and three trim units of current that follow the rails into
the input loads. Both are off while cal is asserted, so calibration finds the centre between the two
trip points. We quote the hysteresis as half the distance between the rising and the falling trip
point, which is how far a calibrated receiver's trip points sit from a zero difference. It must exceed
the residual offset after calibration plus six times the rms input noise by at least 3 mV.

Hysteresis delays a rising and a falling edge of the rail difference alike, so it costs no duty trim.
For example, on the long channel at tt this cell is about 58 ps slower than the former one on both edges
of the rail difference, and the duty error of the difference moves by 0.2 ps. A fixed fail-safe offset would have cost about 25 ps of the duty trim at ff.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - dqs_trim_step_mv (mV)
     - 3.78
     - 3.32
     - 4.06
   * - trim range below and above code 16 (mV)
     - -60.4, +56.8
     - -53.1, +49.7
     - -64.9, +61.0
   * - dqs_hysteresis_mv at code 16 (mV)
     - 17.8
     - 17.7
     - 19.4
   * - dqs_offset_mv at code 16, no mismatch (mV)
     - -0.02
     - -0.05
     - -0.06
   * - dqs_noise_mv at the pad (mV rms)
     - 0.56
     - 0.60
     - 0.62
   * - residual offset after calibration, worst of 30 samples (mV), dqs_residual_offset
     - 1.78
     - 1.64
     - 2.05
   * - hysteresis needed, 3 mV + worst residual + 6 x noise (mV)
     - 8.2
     - 8.2
     - 8.8
   * - smallest hysteresis of 30 samples at the calibrated code (mV)
     - 9.2
     - 12.5
     - 10.0
   * - samples that leave their level in an idle gap at the calibrated code, dqs_idle_hold
     - 0 of 30
     - 0 of 30
     - 0 of 30
   * - samples that leave their level at reset code 16
     - 11 of 30
     - 10 of 30
     - 10 of 30
   * - calibrated codes of the 30 samples
     - 11 to 23
     - 10 to 24
     - 10 to 23

On the long channel the receiver takes the DRAM model's burst (both legs low, two periods of toggling
preamble, eight data periods, half a period of postamble) through the DQS pair, into pad_esd with the
termination on, and drives the strobe line's first unit and its code latch clock unit. Delays run from
the pad crossing to the rails' crossing (the rail difference) or to strobe_t at half the supply, and
are averaged over six data periods from the third on. A duty error is the high time less half a period.

.. list-table::
   :header-rows: 1

   * - figure, this cell (cell of 0cbb178)
     - tt
     - ss
     - ff
   * - rail difference, rising and falling delay (ps)
     - 324.5, 325.3 (266.9, 267.6)
     - 376.9, 377.9 (290.1, 292.9)
     - 278.7, 279.6 (207.3, 207.8)
   * - rail difference, duty error (ps)
     - 2.5 (2.3)
     - 2.4 (4.2)
     - 2.7 (2.3)
   * - strobe_t, rising and falling delay (ps)
     - 319.7, 331.0 (300.1, 242.1)
     - 361.9, 398.9 (449.6, 192.5)
     - 280.9, 277.3 (237.0, 188.0)
   * - strobe_t, duty error (ps)
     - 12.8 (-56.4)
     - 38.3 (-255.6)
     - -1.9 (-47.2)
   * - duty error at the pads (ps)
     - 1.6
     - 1.4
     - 1.8
   * - strobe_t and strobe_c in the idle after the postamble (V)
     - 0.11 and 1.64 (0.17 and 0.17)
     - 0.11 and 1.56 (0.16 and 0.16)
     - 0.17 and 1.69 (0.28 and 0.29)
   * - largest pad difference in that idle (mV)
     - 7.5
     - 9.1
     - 5.8
   * - receiver supply current in the burst and in the idle (uA)
     - 742 and 732 (664 and 695)
     - 691 and 669 (625 and 651)
     - 816 and 835 (715 and 753)

The strobe line resolves the rail difference in its first unit, so the rail difference is what the line
sees. Each rail alone is still lopsided at ss, where strobe_t falls 37 ps later than it rises and strobe_c
falls 36 ps after strobe_t rises, but the rail difference crosses midway on both edges. At tt the receiver draws
1.34 mW, against 1.2 mW in the energy budget (1.19 mW for the former cell).

The trim, hysteresis, offset and noise figures come from the receiver and noise block decks of the model
bench, run alone under ngspice with the header that signoff writes for each corner, at commit 4da84ef
(schematic). The mismatch figures come from ``signoff sim signoff/lane.toml dqs_receiver --corner
tt,ss,ff -j 2`` at commit 7aaa1a2 (schematic, 30 fixed-seed samples a corner). Each sample calibrates
by the logic's rule with cal asserted. Without noise a code gives all ones or none, so the code found
and the one below it are compared by their trip points, the mean of their two hysteresis trip points at
the pads. The idle gaps follow a burst that ends low and one that ends high, with both legs pulled low
through 40 ohm. The long-channel figures come from ``signoff sim signoff/lane.toml dqs_burst --corner
C`` at commit 413f8a1 (schematic). The figures in parentheses come from the same bench with the
receiver of commit 0cbb178 in place of this one.

Trained codes
-------------

The logic trains on the case file that the model writes at each corner, and the transistor lane runs with
the codes that the logic found on the long channel. The table gives the logic's codes for bit 0 beside the
model's, from the model bench at commit fd11346 (``signoff sim signoff/lane.toml model --corner CORNER``,
schematic block figures). Its circuits, model and logic are those of the sign-off run of cbfc3c6 named
under Results against the specification; it gave that run's eye widths to the printed digit, and at tt
the strobe code 47 that the lane ran with there. The lane bench writes its own case file from its
own block decks, and in the sign-off run of 5cd8e50 its logic found these same codes at every corner.

.. list-table::
   :header-rows: 1

   * - code (long channel, bit 0)
     - tt, logic / model
     - ss, logic / model
     - ff, logic / model
   * - strobe
     - 47 / 47
     - 62 / 62
     - 65 / 65
   * - deskew
     - 33 / 33
     - 34 / 34
     - 33 / 33
   * - duty
     - 6 / 6
     - 5 / 4
     - 7 / 7
   * - vref
     - 28 / 28
     - 32 / 33
     - 22 / 22
   * - trim even, odd, DQS
     - 16, 16, 16 / the same
     - 16, 16, 16 / the same
     - 16, 16, 16 / the same

A code one step from the model's counts as agreeing, so trained_codes is 0 at every corner, on both
channels and every bit of the corner's own cases. With these codes the odd slicer clock came 14.1 ps
(tt), 26.1 ps (ss) and 6.6 ps (ff) early against the even one in the transistor lane of the sign-off run
of cbfc3c6 (duty_error_ps, the larger of a corner's two runs), against 5 ps asked (dqs_duty_cycle on the
pending list). The model, trained on the DQS path deck's timing, puts both its sampling points within 11 ps
of the eye centre at tt (10.8 and 6.9 ps early, even and odd slicer, in the model bench above), so the
lane and the model disagree on the odd clock; at ss the tap trees fall later than they rise, and the
cause at tt is not traced.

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
   * - slicer residual offset (mV, nominal) and trim step (mV)
     - 0.10 and 7.59
     - 1.66 and 7.93
     - 0.29 and 6.70
     - 0.10 and 8.30
   * - DQS receiver trim step and hysteresis (mV)
     - 3.49 and 18.6
     - 4.74 and 26.8
     - 3.74 and 18.1
     - 3.64 and 20.5
   * - termination (ohm)
     - 63.8
     - 62.1
     - 61.6
     - 59.2
   * - preamplifier delay (ps)
     - 56.7
     - 44.9
     - 48.8
     - 46.6
   * - strobe unit (ps)
     - 69.1
     - 54.2
     - 70.6
     - 44.0
   * - long-channel 1e-12 opening at the trained vref (ps, model)
     - 142.2
     - 184.2
     - 166.0
     - 176.8
   * - eye_width_long (UI, model; at least 0.3)
     - **0.196**
     - 0.339
     - **0.271**
     - 0.316
   * - sampling error after training, even and odd slicer, long channel (ps)
     - -18.3 and -22.1
     - 5.4 and 7.4
     - -15.2 and -8.8
     - 9.3 and 8.8
   * - codes trained on the long channel, bit 0: strobe, deskew, duty, vref
     - 66, 32, 8, 29
     - 66, 34, 5, 31
     - 63, 33, 7, 29
     - 63, 34, 5, 26
   * - eye_width_short (UI, model; at least 0.3)
     - 0.540
     - 0.520
     - 0.526
     - 0.458
   * - code mismatches, long / short (trained_codes; none allowed)
     - **1** / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - demux setup and hold margin (ps; at least 100)
     - 109.5 and 399.5
     - 240.1 and 244.9
     - 138.6 and 367.8
     - 291.8 and 130.9
   * - clocking bits wrong
     - 0 of 160
     - 0 of 160
     - 0 of 160
     - 0 of 160
   * - duty step against deskew step (0.8 to 1.2)
     - 0.84
     - 0.99
     - 0.87
     - 1.00

The figures come from ``make crossed`` at commit 0bd0972 (43:24 wall on 8 cores, with the logic bench
running beside it for its first 20 minutes). Every figure of the table but one equals that of the same
target at 43092cf, with the receiver bench's wider triangle of 131dce0 at the fast, hot crossing, where the
43092cf bench had stopped (design failures, DQS trip points outside the receiver bench's triangle); the
one that moved is the short channel's code mismatches at fast, high passives and cold, 3 at 43092cf and
0 at 0bd0972, after the model's eye-scan reading was mended. The
clocking bench has no kit resistors or capacitors, so its figures at the crossings with passives match
those of the ss and ff corners. All figures are schematic or model estimates. Bold figures miss a row of
the specification.

Both slow crossings miss eye_width_long, as the ss corner does (crossed_slow_cold and
crossed_slow_passives_low in the pending list). The duty trim is no longer the cause: it trained codes 8
and 7 there, where the lines of efaab94 clipped it at 15. At slow and cold the long channel's opening is
158.9 ps at its best threshold and 142.2 ps at the trained vref, and training centres both slicers about
20 ps early, so 98.1 ps are left (``python3 -m model.breakdown`` on that crossing's parameters, commit
43092cf); with neighbours that carry their own shift of the pattern in training the same model gives
135.5 ps (0.271 UI). The slow, hot crossing with low passives gives 165.2 ps at the best threshold, 135.7
ps trained and 148.9 ps with such neighbours. eye_width_long gives the same causes at ss.

trained_codes misses at slow and cold with the logic bench's fixed seed: the logic trained bit 5's duty
code 10 where the model gives 8. The model's noise draws give each bit 8 or 9 about half the time each
and 10 in 0.4 to 1.0 %, under the 1 % at which it lists a field as marginal, and the logic bench gave
that miss at 2 of 49 seeds of the same case file (runs outside ``make crossed``); it stays listed
(crossed_codes). At fast, high passives and cold the run of 43092cf read 3 to 5 errors at 3 eye-scan
points of the short channel that the model called open, at the eye's edges, where the logic had trained
strobe 71 and duty 6 against the model's 70 and 5. That was the model's reading of the scan, which
allowed one step of deskew or vref but not a strobe and a duty step together; it now takes each point
over every code that the logic may train (design failures, Eye-scan points read closed where the model
called them open), and the run of 0bd0972 read no mismatch there.

The fast crossings, the demux timing, the clocking bits and the slicer meet their rows at every
crossing.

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
   stop the strobe when it falls. The logic drops burst_request only once its counts are in, which is
   at least three controller cycles after the last counted word reached rxclk, so the demux has handed
   over every counted word before the strobe stops.
5. Wait for training_done or training_error, then read STATUS and the results.
6. For an eye scan, write SCAN_BIT, then CONTROL bit 1. The 8192 points come out on the scan port.

The sequence runs offset calibration (phase 1), DQS centring (2), deskew and duty (3) and vref
centring (4), and ends in done (5) or error (6). Phase 7 is the eye scan. Each phase has its own
time-out, and a burst in which rxclk does not toggle for 255 controller cycles ends the sequence at once
with timeout and strobe_dead set. On any error the codes go back to their reset values, except the DQS
receiver's trim once it has been calibrated.

Offset calibration takes the DQS receiver first, with cal_dqs asserted and the divider held, counting
dqs_level on clk. It needs no strobe, and its code stays through every later time-out, so that the
receiver's hysteresis still holds an idle strobe during a retry. The 16 slicers follow together with
cal_dq asserted. Their counts arrive on rxclk, so with a dead strobe this step times out and every other
code goes back to reset. Timing training sweeps the strobe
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
code 255, that is, where its last pass is within two codes of the end. Only a window on the run's own
checker phase counts, which the logic tells by whether the byte counted the bit inside that window
before the run was taken. A window of the next or the last UI may run to either end. For example, on a
short-channel byte with a run at codes 86 to 169, an early bit's window of the next UI that starts at
code 160 and runs to 255 leaves the run standing. The even and odd runs of each bit are tracked apart in
both bit sweeps and have no minimum length, since at the last offset a weak bit's run can be just under
16 codes. Run centres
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
     - Verilator bench on the model's 36 case files
   * - logic_cases
     - at least 8
     - 36
     - same
   * - logic_reset
     - 0 unknown bits
     - 0
     - Icarus reset test
   * - logic_reset_coverage
     - at least 200 bits
     - 652 (every output bit, in reset and 20 cycles after)
     - same

The figures come from one run of ``tclsh benches/logic/run.tcl`` at commit 755db6d, the command that
``signoff sim signoff/lane.toml logic`` runs (no corner). The run took 40.4 minutes wall
with two bench processes, more than the 20 minutes that the configuration gives the logic bench, so ``signoff sim`` stops it before it ends (see the pending list). Every case passed, and one outcome
that the model lists as marginal (the deskew of bit 3 in windows_apart) was counted apart.

The bench runs the case files that ``python3 -m model.cases tests/cases/params_tt_example.toml`` writes
into tests/cases/logic, so every expected code and flag comes from the model's training rules on the
case's own parameters. It closes the loops around an event model of the byte's lanes with seeded
Gaussian jitter and noise. The event model hands each group of eight decisions to rxclk half a cycle
after the group completes, and stops rxclk at the end of each burst, so a group still in the demux is
lost. Every code must come within one step of the model's and every flag must match, except the
outcomes that the model lists as marginal, which are counted apart. Deskew is compared as strobe plus
deskew, because it is set against a byte centre that may itself be a step off. The bench also checks
that the trained sampling points lie inside every working bit's noise-free window, that every code
moves one step at a time and only while the strobe is idle, that bad register values are refused, and
after a time-out that every code on the lane ports is back at reset except the DQS receiver's trim. The
eye scan is checked on healthy_long, healthy_short, slow_long and fast_short, where a point is decisive
only when it is in the same class at every strobe, duty, slicer trim and DQS trim code that the logic may
train within a step of the model's. The reset test also compares every code on the lane
ports with its reset value (0 bits differ). One case runs alone with
``tclsh benches/logic/run_case.tcl CASEFILE``, which prints ``code_mismatches``.

The replay of the logic's own steps in ``benches/logic/make_cases.py`` is a second opinion. It runs
apart from the bench, because it takes about three minutes a case, with
``python3 benches/logic/make_cases.py --compare tests/cases/logic/*.txt`` and prints every case where
it and the model differ. For lack of time it was run only on windows_apart and random_short_1, with five draws, on the code of commit 025e90a. It agrees with the model on random_short_1. On windows_apart it gives deskew 53 for bit 3 where the model gives 49, an outcome that the model lists as marginal, and the logic gave 53 as well. The cause of that difference has not been traced yet.

.. list-table:: Logic bench cases (tt example parameters, model's rules)
   :header-rows: 1

   * - case
     - byte
     - what it shows
   * - healthy_long, healthy_short
     - no offsets or skews, long and short channel
     - every code within a step, eye scan; passes
   * - offset_positive, offset_negative
     - slicer offsets of +140, +135, -130 and -140 mV
     - trims 0 with the low flag and 31 with the high flag; passes
   * - skew_late, skew_early
     - +220 ps and -220 ps on one bit
     - deskew 63 and 0, both clipped and flagged; passes
   * - duty_error
     - odd sampling instant 70 ps late and 60 ps early on two bits
     - duty 0 and 15, both clipped and flagged; passes
   * - ui_off
     - +300 ps on one bit
     - phase flag (deskew clipped at 0); passes
   * - stuck_slicer
     - even slicer of bit 4 stuck at 1
     - calibration cannot succeed (trim 31, high flag), bit dead; passes
   * - dead_dq
     - bit 6 never toggles
     - dead flag, the byte trains on the other seven; passes
   * - dead_dqs
     - no strobe, slicer offsets of +60 and -60 mV on bit 0, DQS receiver 9 mV
     - time-out, slicer trims at 16, DQS trim 10 kept; passes
   * - dqs_offset_beyond_trim
     - DQS receiver offset 35 mV, beyond its trim
     - DQS trim 0 with the low flag, the strobe trains on its residual; passes
   * - windows_apart
     - bit 3 +100 ps, its odd instant 200 ps early
     - duty 15 with the clip flag and no phase flag; passes
   * - random_long_1
     - random skews, duty errors and offsets, long channel
     - every code within a step; passes
   * - random_short_1 to random_short_20
     - random skews, duty errors and offsets, seeds 1 to 20, short channel
     - every byte trains; passes
   * - slow_long, fast_short
     - delay tables stretched to the ss unit (long channel) and shrunk to the ff unit (short)
     - every code within a step, eye scan; passes
