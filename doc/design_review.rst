Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan.
They worked concrete cases through it at the worst corner and reported faults they could show. A
second review of the plan added four cases about calibration and training (R2 below). The table keeps
each finding, how the design answers it and what covers it now. "Not yet built" means the part that
would show the case does not exist yet, and the case stands on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 31 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-1
     - Offset calibration swept the wrong way. A higher trim code raises the threshold, so with cal
       asserted code 0 already gave 64 ones and the search stopped there with about 120 mV left.
     - serious
     - Ascending sweep. The code is the first with fewer than 32 ones, or the one before it where
       that count is nearer 32. Low flag below 32 at code 0, high flag at 32 or more at code 31.
       16 cycles of wait after each change.
     - model: calibration rule tests at +-40 mV with codes worked by hand (tests/test_model.py).
       Logic bench cases offset_positive and offset_negative (both flags), stuck_slicer
       (calibration cannot succeed) and the random bytes, whose trims come from the model's rule.
   * - DR-2
     - At ff a 64-word window (about 250 ps) is wider than the deskew line (about 210 ps), so a
       bit with no skew passed at every deskew code and was flagged.
     - serious
     - Per-bit windows are measured in strobe codes in a second strobe sweep. Deskew is
       32 + (C - S), clipped and flagged only outside 0 to 63.
     - model: deskew rule tests, both signs. Logic bench not yet built.
   * - DR-3
     - At ss the strobe range holds three or four whole windows, and "the widest run" flipped
       between windows a UI apart with the seed.
     - serious
     - The byte run is the earliest run that does not touch code 0 and in which at least five live
       bits pass.
     - model: byte-run tests. trained_codes pending (logic not yet built).
   * - DR-4
     - Self-seeding checkers passed a dead bit (zeros predict zeros) and a bit a UI off.
     - serious
     - All-zero seeds are rejected. Every DQ carries the same PRBS7 in training, and each bit's
       checker phase is compared with the byte's after deskew.
     - model: dead-bit and phase tests. Logic bench cases dead_dq, stuck_slicer (dead flags) and
       ui_off (+300 ps, phase flag).
   * - DR-5
     - The logic was clocked through the line it sweeps, so a coarse change could put a runt on
       rxclk, and a dead DQS stopped every time-out.
     - serious
     - Sequencer and time-outs on a free-running controller clock with a strobe-activity detector.
       Gearbox and checkers on rxclk from one byte divider on the shared strobe. Gray-wired coarse
       taps, thermometer fine lines and code latches loaded on each line's own low phase.
     - hier/lane.spice (divider on the shared strobe, Gray trees, code latches). The delay bench,
       which steps the code every cycle, shows that the selected path is longer than a strobe period,
       so an edge can still take its tap from one code and its fine step from the next: open, on the
       pending list. Logic: the sequencer, time-outs and registers run on clk, counts cross from
       rxclk by a toggle handshake, and the bench fails any code that moves more than one step or
       while the strobe runs. Logic bench case dead_dqs ends in a time-out with the reset codes.
   * - DR-6
     - A two-inverter stage is about 117 ps at ss, so the boundary step reached 25 ps.
     - serious
     - Two-rail lines with a tap at every inverter and an interpolator whose own stage is 0.95 of a
       unit, with eight units.
     - lane bench: settled steps of 3.3 to 11.8 ps at tt, ss and ff. The every-cycle delay bench is open
       (see DR-5). Extracted cell not yet built.
   * - DR-7
     - The model left out the fixed delays of the DQS and DQ paths, so trained codes would sample
       the transistor lane about half a UI late.
     - serious
     - The delay tables are absolute, from the DQS pad crossing to each slicer's clock edge, and
       from the DQ pad to the sampling instant.
     - lane bench: the strobe path is timed in the whole lane at each corner, and prbs_long_typical
       runs the transistor lane on the model's codes.
   * - DR-8
     - The reference ladder follows vdd while the pad level follows the termination, so a tt code
       sits about 18 mV off at ss and ff.
     - serious
     - vref is centred after deskew. The model predicts the code from the corner's termination and
       tap voltages. 7-bit ladder with 3.1 mV steps. The last sweep centres the vref run where every
       live bit that passed the phase check passes, with gaps of one or two codes bridged as in the
       strobe sweeps. The plan leaves open which bits count there. We take every such bit rather than
       five, because the vref code is shared and a bit left out would be given a threshold nobody
       checked.
     - model: eye_width_long and eye_width_short use the trained vref;
       ``test_final_vref_bridges_gaps_of_two_codes_in_every_bit``. Logic bench: every corner's own
       cases and the model's example cases.
   * - DR-9
     - DQS receiver offset turns into duty-cycle error that nothing trims (about 78 ps at 3 sigma).
     - serious
     - 5-bit trim and a cal input on the DQS receiver, calibrated with the slicers. The trim step is
       now 3.3 to 4.1 mV over the corners, so the trim reaches past +-45 mV at every corner (R3-2).
     - receiver block bench (dqs_trim_step_mv); dqs_receiver mismatch bench, rows
       dqs_residual_offset and dqs_idle_hold at tt, ss and ff. Logic case with a DQS offset beyond
       range not yet built.
   * - DR-10
     - Duty-cycle error built up along the chain because the tap load sat on one inverter of each
       stage.
     - moderate
     - Every inverter of the two-rail line carries the same tap load. The model takes the delay of
       each edge separately.
     - lane bench: even and odd delay tables per tap.
   * - DR-11
     - Each lane's divider sat behind its own deskew, so lanes of a byte could slip against rxclk.
     - moderate
     - One byte divider on the shared strobe. The first demux stage samples at the centre of the
       window that stays valid over the whole deskew range.
     - The first demux block bench, now removed, assumed slicer arrivals about 0.8 ns earlier than
       the lane bench shows: the demux samples inside the window at tt and deskew 32, and the
       corners are open (RV-3).
   * - DR-12
     - Flops were budgeted at 200 ps clock to q, optimistic for kit-sized flops at ss.
     - moderate
     - Demux timing from simulated flop figures at ss, with 100 ps setup and hold margin at ss and
       ff.
     - demux block bench.
   * - DR-13
     - Flags were compared exactly where noise decides them.
     - moderate
     - The model gives each code and flag the probability that noise moves it. Above 1 % the
       outcome is marginal, listed and not counted.
     - model: probabilities in codes.toml. The logic bench skips outcomes listed as marginal in
       a case file and counts them apart. The generated cases sit clear of trip points.
   * - DR-14
     - A point just inside the 1e-6 contour of the eye scan reads an error about once in a thousand
       bits.
     - moderate
     - 1408 bits a point. A point reads open with at most one error. Below 1e-6 it must read open,
       above 1e-2 closed.
     - model: eye-scan map. Logic bench: the eye scan on every case that trains (8192 points, a
       point decisive only where it is in one class at every code that the logic may train within a
       step of the model's).
   * - DR-15
     - Full code sweeps in every bench that rebuilds the model cost about 220 CPU minutes a run.
     - moderate
     - The model benches time the taps and fine steps and combine them. Only the delay bench
       sweeps every code.
     - lane bench (strobe path in one short transient).
   * - DR-16
     - A 6 mV trim step reached only +90 mV, short of 3 sigma of the slicer and preamplifier offset.
     - minor
     - Trim step 6.5 to 9 mV at every corner, preamplifier input pair of at least 3 um2.
     - slicer bench figures trim_step_mv and trim_range_mv.
   * - DR-17
     - "Legs in parallel with an NMOS switch" read as the switch across the legs.
     - minor
     - The switch is in series with the legs.
     - cells/termination.spice; pad block bench (on and off resistance).
   * - DR-18
     - The channel comparison covered the through response only.
     - minor
     - channel_pulse_match compares the through pulse and both crosstalk pulses.
     - channel bench.
   * - R2-1
     - One cal_en opened both receivers, so DQS calibration stopped the strobe that clocks the
       slicers, and the DQS receiver's decision never reached the logic.
     - serious
     - Separate cal_dq and cal_dqs. The lane brings out dqs_level, the DQS receiver's decision
       through the strobe line, which the logic synchronises and counts on its own clock. The divider
       is held in reset during DQS calibration.
     - hier/lane.spice ports. Logic: the DQS receiver is calibrated before the slicers (R3-19) with
       cal_dqs asserted and the divider held, counting dqs_level on clk through a synchroniser. Logic
       bench cases dqs_offset_beyond_trim (35 mV, code 0 with the low flag) and the random bytes.
   * - R2-2
     - At ff a strobe range of 859 ps leaves no room for bit skew, so a healthy early bit is cut off
       and flagged.
     - serious
     - The ff range must reach one UI plus the widest window plus the skew span (about 1070 ps).
       The byte run is the earliest one where no live bit's window touches either end. We read "a
       bit's window" as the window that holds a code where the run counts the bit (the bit passes
       there on the run's checker phase), because that is the window the per-bit sweep measures. A
       window of a bit a UI off, on another phase, does not void the run. A window touches the top
       end when its last pass is within two codes of code 255, so it could still have been open,
       which is the edge flag's rule as well.
     - lane bench: settled strobe range 1330 ps at ff; model:
       ``test_byte_run_is_void_only_for_a_bit_it_counts``,
       ``test_byte_run_with_a_counted_window_open_at_the_top_code``.
   * - R2-3
     - The five-bit rule mixed bits from different UIs, so a trainable byte with spread skews found
       no run.
     - serious
     - A strobe code passes only when at least five live bits pass with the same PRBS checker
       phase.
     - model byte-run rule and its test. Logic bench cases random_long_1 and random_short_1 to
       random_short_20 (spread skews), skew_late and skew_early.
   * - R2-4
     - A single lucky code at the eye's edge could be taken as the byte run.
     - serious
     - Failed gaps of one or two codes are bridged, runs shorter than 16 codes are ignored, and a
       byte run outside the true window counts as a failure.
     - model byte-run rule and its test. The logic bench checks on every case that each working
       bit's trained sampling points lie inside its noise-free window.

Review of the first lane: training rules
----------------------------------------

The first lane was read as netlists, benches, model and results, and the plan was revised. The rows
below are those that the model's training rules and the logic answer. Each rule is checked on hand-built
pass maps in ``tests/test_training.py``, and the logic bench holds the logic to the same rules through
its case files in ``tests/cases/logic/``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 31 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - RV-6
     - Training centred the plain PRBS7 pass window, which on the long channel at tt sits about
       40 ps early against the 1e-12 eye, so the trained width was 0.14 UI with an eye of about
       175 ps.
     - serious
     - The byte run is taken where the strobe passes at two thresholds, one either side of the vref
       centre.
     - model: ``python3 -m model tests/cases/params_tt_example.toml --channel both``, sampling error
       of both slicers against the 1e-12 centre. eye_width_long and eye_width_short at every corner
       (lane bench, model mode).
   * - RV-7
     - No test gave the even and odd slicers different figures.
     - moderate
     - Per-bit, per-slicer offsets, separate even and odd delay tables, a duty error per bit, and
       tests with unequal figures in both orders.
     - model: ``test_unequal_even_and_odd_with_a_negative_aggressor``,
       ``test_sampling_phases_even_odd_duty_and_skew``, ``test_each_slicer_calibrates_on_its_own_offset``.
       The noise figures from a .noise run are read when the parameter file gives them.
   * - RV-9
     - A fixed threshold offset suits one corner and channel only, and a fixed share of the vref run
       centres about 20 ps early.
     - serious
     - The vref centre is found first. The offset starts at 2 vref codes and grows by 2 until fewer
       than 16 codes pass at both thresholds, then one code above the last offset that passed is
       tried, and so is the last code of the ladder when a step of 2 would leave it. The last offset
       with a 16-code run gives the byte run. With none the plain run is kept and the fallback flag
       is set. Where the plan is silent we chose as follows. A bit passes a code only where it passes
       at both thresholds, and five such bits on one phase make a byte pass, so the byte run is the
       run that the per-bit sweeps at the same thresholds will find. The run at an offset must
       overlap the plain run, because the checkers lock to any phase and a run a UI away also passes,
       and phases of two bursts cannot be compared. The start vref is the tap nearest half the
       pulse's settled level at the pad, for the bench and the model alike, because the termination
       moves the mid-level from 0.15 V to 0.133 V (ff) and 0.155 V (ss).
     - model: ``test_offset_grows_by_two_then_stops_at_the_last_run_of_16``,
       ``test_offset_takes_one_more_code_near_the_end``, ``test_fallback_keeps_the_plain_run``,
       ``test_offset_follows_a_lopsided_window``, ``test_offset_run_must_overlap_the_plain_run``,
       ``test_offset_takes_one_code_at_the_end_of_the_vref_range``,
       ``test_start_vref_is_half_the_settled_level_at_the_pad``. On the short channel the offset
       runs to the end of the ladder and the strobe lands late (see the design failures). Logic bench
       cases healthy_long, slow_long and fast_short, and every corner's own cases.
   * - RV-10
     - Half a code of rounding on each centre and a duty step 20 % off left the odd slicer about
       14 ps off centre.
     - serious
     - Run edges are kept in half codes and rounded once (halves upward). The duty code is measured
       again at its first value and corrected once. A code outside 0 to 15 is clipped and flagged.
     - model: ``test_half_code_edges_are_rounded_once``,
       ``test_duty_is_measured_again_and_corrected_once``,
       ``test_duty_beyond_the_trim_range_is_clipped_and_flagged``. Logic bench cases duty_error and
       the random bytes.
   * - RV-13
     - Even and odd centres taken separately nearest the byte centre could pair different UIs, so a
       late bit with a duty error got a clipped duty code and an odd slicer 91 ps off.
     - moderate
     - The odd run is the one nearest the even centre Ce, not the byte centre.
     - model: ``test_odd_run_is_taken_nearest_the_even_centre``. Logic bench cases skew_late and
       windows_apart.

Review of the first lane: sign-off run
--------------------------------------

These rows are the review's cases about the cost and coverage of the sign-off run, the clocking, and the
delay lines. The lines now have even and odd tap trees on both rails (RV-2, RV-8). Their rows stay on
the pending list until the delay bench prints them in this configuration, and RV-11 and RV-16 are still
open. RV-4 is answered on the held-unit scheme, which the new lines keep.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 31 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - RV-3
     - The demux sampled on the byte divider's clocks through a tuned line, while the slicer data
       leave from the bit's deskewed clock, so at ss and ff the sampling edge fell into the change
       window.
     - serious
     - Stage one of the demux runs on the bit's own even and odd clocks, and stage two hands four
       decisions an edge to the byte's ck4 in a window of about 2 ns. The byte divider has no delay
       line and counts the strobe's falling edges.
     - clocking bench at every corner: smallest demux setup and hold over deskew codes 0 and 63 and
       duty codes 0 and 15, and the ck4 hand-off; prbs_long at tt, ss and ff (lane_long bench)
   * - RV-5
     - The odd slicer clock sat 18 to 30 ps off its half period, from a single-ended tree with
       unequal stacks, with nothing to trim it.
     - serious
     - Both rails reach the clock buffer, each slicer clock comes from same-direction edges, and a
       4-bit duty trim (offset binary, 8 is no trim) moves the odd clock by about one deskew step a
       code. Training sets the duty code from the even and odd centres and measures it once more.
     - clocking bench: duty step against the deskew line's mean step and the range -8 to +7 at
       every corner; eye_width_long at every corner (model bench), with the duty step measured by
       the duty-step deck in the same bench
   * - RV-2
     - All twelve code bits of a line are latched on one clock at the line input while edges are
       still inside the tree, and the tables came from lone edges.
     - serious
     - Each line has an even and an odd tap tree on each rail and an interpolator between them
       whose weight on the odd tree counts up through even positions and down through odd ones.
       A tree's select changes only where its weight is zero, so a code step across a coarse
       boundary moves the output by one interpolator step even with edges in the trees.
     - delay bench (``benches/delay.tcl``) at every corner: strobe_range, strobe_step,
       strobe_monotonic and deskew_range from a running strobe in bursts of two periods, and a
       code step with edges in flight (code_step_excess_ps, code_step_pulses_lost); pending until
       the bench is in this configuration
   * - RV-4
     - The lane drew 6.17 pJ/bit at tt, most of it in delay-line units and tree muxes that toggle
       every cycle.
     - serious
     - The divider lost its delay line, and delay_unit has an enable. Each line decodes its latched
       coarse select into one enable a group of four units and holds every group past the one that
       carries unit k+2, so only the units up to the late tap and its load toggle. The lane drew
       4.48 pJ/bit at tt after it in the sign-off run of 6868b9c (about 6.0 before). The breakdown
       by block from the same run is open, because the zero-volt sources that split the supply cost
       the tt deck its operating point.
     - energy (lane_long bench at tt); the strobe-path deck times the taps with every group forced on
   * - RV-8
     - The top strobe and deskew positions have no late tap, so saturating the select steps back.
     - serious
     - The strobe line has 33 taps and the deskew line 9, and the unit enables reach the late tap
       of the top position and its load.
     - strobe_monotonic at every corner, codes 248 to 255 among the whole codes that the delay
       bench times at the line output (``benches/delay.tcl``)
   * - RV-11
     - One transient over every code in read bursts would take hours a corner.
     - serious
     - The delay bench times every tap with every unit running, the path through every tree select
       bit and the interpolator's nine weights at three tap pairs, in 37 timed bursts over ten
       decks of about 35 ns at tt, and composes every code from them. Twelve whole codes a line are
       timed at the line outputs and compared with the composition.
     - delay bench: composition_error_ps and cpu_s at every corner
   * - RV-16
     - The first strobe pulse after an idle gap is narrower on the long channel and could be lost
       in a deskew line.
     - open risk
     - The DRAM model holds both legs low between bursts, and the DQS receiver's hysteresis holds
       the zero difference. Every burst of the delay bench starts after an idle gap on the long
       channel and runs through both lines.
     - delay bench: slicer_clock_pulses_lost and bursts_losing_pulses over every burst
   * - RV-1
     - Every deck of every bench started at once, and the kernel killed the tt lane deck for memory,
       so prbs_long_typical failed at random.
     - serious
     - Each bench runs at most two decks at once and stops its other decks when one fails. A
       whole-lane deck (2.4 GB) or a line deck (1 GB) waits for one of six machine-wide slots (a
       lock file each). The memory is the kit's per-transistor model copies, about 0.8 MB a
       transistor, which no deck option removes (see the design failures).
     - the sign-off run's peak memory and time in the README
   * - RV-12
     - Twelve whole-lane decks did not fit the machine, and the lane runs 8 to 9 CPU seconds a bit.
     - serious
     - Slots as for RV-1. A time step of 10 ps gave the same bits, eye width and energy as 5 ps on a
       whole tt run but no saving, because the step is set by the edges, so the decks keep 5 ps.
       Device bypass saves about a sixth of a lane run, checked on a whole tt run against the
       default tolerances. The ss and ff lanes run under KLU from a SPARSE operating point (RV-15). The
       DQS receiver's trip sweeps go in 1 mV steps and then 0.1 mV around the trip (480 s down to
       79 s at ff, same figures). Forty settling bits stay, because fewer lost bits (see the
       design failures). The model and the logic run only the long channel in the lane bench.
     - the sign-off run's time in the README; ci_time stays on the pending list while it is over
       60 minutes
   * - RV-14
     - Three runs from bits 0, 40 and 80 covered 183 of the 254 pairs of PRBS7 position and slicer.
     - moderate
     - Two runs of 167 bits from the same PRBS7 position, the second with DQS one bit later, each
       compared over the same 127 sent bits after 40 of settling. Positions 0 and 63, as first
       planned, would have covered 191 pairs (see the design failures).
     - lane bench figure pairs_covered (254) and ``test_flipped_strobe_covers_every_position_on_both_slicers``
   * - RV-15
     - The lane's operating point at ff did not converge with KLU.
     - moderate
     - At ss and ff a SPARSE run finds the operating point and writes its node voltages
       (``wrnodev``), and the KLU transient starts from them with ``uic``. At ss KLU had converged
       to a false operating point (reference tap at 0.64 V, 77 mA), which left the lane without
       slicer clocks. Ramping the supplies from zero was tried and dropped, because the reference
       tap and the bias had not settled 24 ns later. At tt KLU's own operating point holds.
     - prbs_long at ss and ff (lane_long bench)

Review of the trained lane
--------------------------

The trained lane was read as netlists, benches, model, logic and results, with short block decks at
tt and one whole sign-off run, and the revised plan was read once more by a reviewer who had only the
requirements, the limits and the plan (R3-14 to R3-19). The table keeps each of those cases with the
part that answers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 31 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R3-1
     - The bench held DQS_t low and DQS_c high through every idle gap. The long channel's slow tail
       then left the pad's high pulses 61 ps narrow 10 to 20 ns into a burst, the strobe path
       roughly doubled that, the first pulses never reached the slicer clocks and the tt lane lost
       a bit.
     - serious
     - The DRAM model pulls both legs low between bursts (a zero difference) and sends two
       periods of toggling preamble and half a period of postamble (``measure/stimulus.py``). A run
       starts in an earlier burst's postamble, so the receiver has a defined level at the operating
       point.
     - stimulus tests in ``tests/test_measure.py``; the lane bench prints strobe_pulses_lost,
       first_data_clock_ps and duty_error_ps for each run, its deck running 5 ns past the postamble
       so that every pulse sent reaches the clocks; ``make dqs_start`` counts each pulse of a burst at
       every node from the receiver to both slicer clocks and the divider, in both DQS positions, at
       tt, ss and ff (``tests/test_pulses.py``); prbs_long at every corner
   * - R3-2
     - With a zero difference at the pads both rails of the receiver rest near 0.17 V at tt, so
       mismatch and noise would toggle the lines, the divider and the demux between bursts. The trim
       reached only -24 to +22.5 mV, inside the 3 sigma of about 32 mV of the input pair.
     - serious
     - Trim units doubled and shortened, 3.3 to 4.1 mV a step over the corners. A weak latch across the rails and three
       trim units of current steered by the rails give hysteresis, and cal switches both off. The
       mirror NMOS are wider, so both rails switch at the same input. The rails now hold a zero
       difference at complementary levels after a burst on the long channel.
     - dqs_receiver mismatch bench at tt, ss and ff (30 samples each): dqs_residual_offset,
       dqs_idle_hold; receiver block bench (dqs_trim_step_mv, dqs_hysteresis_mv); dqs_burst bench
       (rail levels in the idle after a burst)
   * - R3-3
     - With an ideal input at tt the strobe path's own odd-against-even error was -35 ps: -19 ps
       from the strobe line's single-ended interpolator output and -15 ps from the deskew line's
       rail splitter and output. At slow and cold it saturated the duty trim.
     - serious
     - Two rails from the DQS receiver to the clock buffer. The interpolator has two-rail outputs,
       the deskew line takes both rails, and no rail splitter is left in the strobe path. Each
       slicer clock comes from same-direction edges of the two rails.
     - lane_long bench: duty_error_ps at the slicer clocks after training. The error before trim
       at every corner and crossed corner is not a bench figure yet. ``make crossed`` at 43092cf
       trained duty codes 8 and 7 at the two slow crossings, where on the lines of efaab94 the trim
       had clipped at 15.
   * - R3-4
     - The first taps were irregular and the interpolator spanned its own stage of about 41 ps,
       so the step from code 7 to 8 was about +25 ps at tt, and +30 and -5 ps with the lane's
       input.
     - serious
     - The interpolator blends two adjacent taps of the same line on both rails and has no stage
       of its own, so every step is the local tap spacing over eight.
     - strobe_step and strobe_monotonic at every corner, both edges, from the receiver's real
       edges (delay bench, ``benches/delay.tcl``); the extracted cell once fine_delay is drawn
   * - R3-5
     - The model timed the strobe from decks with full-swing edges, where the long channel's DQS
       waveform makes the receiver 113 ps slower on a rising edge and 55 ps on a falling one at tt.
     - serious
     - The DQS path deck drives the DRAM model's burst through the long channel's DQS pair and the
       pads into the receiver and both lines, and gives the model the delay from the pad to each
       slicer clock. The edge chain it uses reads that delay short by whole strobe periods (see the
       design failures).
     - model_agreement at every corner. The pass-window edges at two deskew codes, model against
       lane, are not printed yet (pending).
   * - R3-6
     - The preamplifier was characterised into 8 fF in place of two slicers. With two clocked
       slicers its delay is 86.5 against 61.4 ps at tt and 116 against 87 ps at ss, with 31 mV of
       kickback. The pad capacitance was taken without the receivers (199.8 against 256.8 fF at tt).
     - serious
     - The preamplifier deck ``benches/blocks/preamp.sp`` drives the pad through 40 ohm at each
       channel's levels and loads the preamplifier with two slicers at trim code 16 on complementary
       1 GHz clocks from kit inverters. The DQ path delay is found in the same deck by moving a pad step
       against the even clock edge until the decision flips. ``benches/blocks/pad.sp`` gives the pad
       capacitance with the termination, the preamplifier with its cal switches and its two slicers.
     - model bench at tt (``signoff sim signoff/lane.toml model --corner tt``): preamp.sp and pad.sp
       figures in params.toml, eye_width_long, eye_width_short and trained_codes. model_agreement
       not run.
   * - R3-7
     - The clocking bench's demux rows were not transistor figures. XSPICE PRBS generators stood in
       for the slicers with a fixed 236 ps clock to q (the slicer's own is 267 to 307 ps at 10 to
       2 mV), a delayed ideal strobe stood in for the deskew line and 9 fF for each slicer clock.
     - serious
     - The demux decks hold two slicers on a 15 mV differential PRBS7 through 1 kohm a side, clocked
       by the deskew line and clock buffer from strobe rails that a rail splitter and the
       interpolator make from a strobe source with real edges. The divider runs on the same rails.
     - clocking bench at tt, ss and ff (demux_setup_margin, demux_hold_margin, clocking_bits),
       runs of 0ce1098: setup 220 ps and hold 210 ps at worst, 0 errors in 160 bits a corner
   * - R3-8
     - 8 of 20 random short-channel bytes (seeds 4, 9, 12, 13, 15, 17, 18, 19) found no byte run in
       the model or the logic. An early bit's window of the next UI ran to code 255, so the run at
       codes 86 to 169 was refused.
     - serious
     - The end test looks only at windows on the run's own checker phase. The logic keeps, for each
       bit's open window, whether the byte counted the bit in it before the run was taken, and only
       such a window can void the run at the top code.
     - model: ``test_byte_run_ignores_a_window_of_the_next_ui_at_the_top_code``. Logic bench cases
       random_short_1 to random_short_20, every one trained.
   * - R3-9
     - In the odd sweep the logic fed its even tracker with bits that pass on both slicers, in
       earliest mode, so a bit whose even and odd windows do not overlap got deskew 32 and duty 0
       with a phase flag.
     - serious
     - Even and odd runs are tracked apart in both sweeps, each nearest its own reference.
     - model: ``test_even_and_odd_windows_apart_get_their_own_centres`` (deskew 48, duty 15 with
       the clip flag). Logic bench case windows_apart (bit 3 skewed +100 ps, odd instant 200 ps
       early).
   * - R3-10
     - The logic bench took its expected codes from a replay of the logic's own steps and never ran
       the model's case files.
     - serious
     - The bench runs the model's case files. The replay in ``benches/logic/make_cases.py`` is a
       second opinion, and the bench prints every case where it and the model differ.
     - logic bench, every case
   * - R3-11
     - With a dead DQS and slicer offsets of +-60 mV the model calibrated the slicers while the logic
       timed out.
     - moderate
     - The model predicts the time-out, slicer trims at 16 and the DQS receiver's calibrated trim.
     - model: ``test_dead_strobe_leaves_the_slicers_at_reset_and_the_dqs_receiver_calibrated``.
       Logic bench case dead_dqs, which also checks every code on the lane ports after the time-out.
   * - R3-12
     - The DQS receiver mismatch run and its logic case, and the preamplifier's step response at the
       operating swing, had vanished without a pending row.
     - moderate
     - Both are built: the dqs_receiver mismatch bench with its case dqs_offset_beyond_trim in the
       logic bench, and the preamplifier deck with its measured rising and falling steps.
     - pending list read when this table was written
   * - R3-13
     - The model bench's strobe-path deck held a whole lane (2.8 GB) and ran at each corner beside
       the lane bench's own.
     - moderate
     - The DQS path deck (``benches/blocks/dqs_path.sp``) holds the DQS pair's channel, the pads,
       the receiver, both lines, the clock buffer, the divider and two slicers as loads, and no DQ
       path: 2.5 GB on the two-rail lines, against 3.09 GB for a whole-lane deck. The model and
       lane_long benches of a corner run the block decks once between them, under a lock of the
       run's folder, and the other bench reads their figures.
     - deck memory and CPU time printed by each lane bench (deck_peak_mb, cpu_s,
       block_decks_run_here); the tt model and lane_long benches run together (signoff sim at
       65e7965) gave one run of the block decks and parameters equal to those of 8f07c54
   * - R3-14
     - With Gray-ordered binary trees of 16 and 17 leaves the odd trees passed four levels and the
       even trees five, so even positions spanned the tap spacing less one level and odd ones
       more, and codes 248 to 255 could step back at ss.
     - serious
     - Every path from a tap to the interpolator passes five inverting tree levels in the strobe
       line and three in the deskew line. A branch with a single leaf, such as tap 32, passes
       padding muxes with their select tied, loaded as a real level.
     - delay bench (``benches/delay.tcl``): span of every coarse position, and codes 248 to 255
       and both parities at the first taps among the whole codes checked against the composition
   * - R3-15
     - A fixed 9 mV fail-safe offset moves the odd clock about 25 ps early at ff, always the same way,
       against the duty trim. The hysteresis part is answered here.
     - serious
     - Switchable hysteresis in place of a fixed offset. It delays both edges of the rail difference
       alike.
     - dqs_burst bench at tt, ss and ff: rise and fall delay and duty error at the rails on the long
       channel, against the receiver of 0cbb178. The odd-against-even error before trim is the DQS
       path deck's and is not run here.
   * - R3-16
     - A burst that ended half a period after its last data bit left about 11 compared bits of
       each lane deck in the demux.
     - serious
     - Each lane deck sends 16 bits (eight strobe periods) after the last of its 127 compared bits,
       then the postamble. The energy and eye windows end with the last bit. The logic holds a
       training burst until its counts are in and counts only whole 16-bit words, and the bench's
       event model hands each group half an rxclk cycle late and loses the groups still in the demux
       when rxclk stops at the end of a burst.
     - prbs_long_bits (254 bits compared); logic bench, every case
   * - R3-17
     - A DRAM that releases the pair leaves the unterminated short channel ringing, which clocks
       the lines and the divider with ghost periods.
     - serious
     - The DRAM model holds both legs low between bursts, so the source stays matched. A trained
       DQS gate for a DRAM that releases the pair is the next step beyond this design.
     - ``make dqs_gap`` (outside sign-off, for the run's time): two bursts on the short channel,
       termination off, one idle strobe period apart, with every rising edge counted at both
       slicer clocks and at the divider's first stage (dqs_gap_pulses_wrong)
   * - R3-18
     - The new decks needed 30 GB or more outside the slot lock, which counted whole-lane decks
       only.
     - serious
     - Every deck that a bench runs takes its measured peak memory from one pool for the machine
       before it starts (``benches/run_deck.sh``), and gives it back when it ends or dies. The pool
       holds 19 GB, not 18: the six whole-lane decks take 3.09 GB each on the two-rail lines, and
       with 18 GB one of them waited for another to end (see the design failures).
       Decks of benches off the lane's path run at niceness 10.
     - CI time and peak memory in the README
   * - R3-19
     - A dead-DQS time-out returned the receiver's trim to code 16, where a zero difference lies within
       a few mV of the trip of many receivers, so a retry could take noise for a strobe. The receiver
       part is answered here.
     - moderate
     - The DQS receiver is calibrated first, with no strobe, and keeps its code through every later
       time-out. Only a reset or a new calibration changes it. The mismatch run counts how many
       samples lose their level at code 16 (a figure, no row).
     - dqs_receiver mismatch bench, figure idle_misses_reset; logic bench case dead_dqs; reset test
       (every code at its reset value)
   * - R3-20
     - DQ also idles low between bursts, and its own channel tail leaves a random stream's mean
       15 mV low at the pad 4 ns into a burst, so eight settling bits would let the first compared
       bits fail on DQ's history.
     - serious
     - 32 settling bits after the preamble in each lane deck.
     - prbs_long at every corner
   * - R3-21
     - In training every DQ carries the same PRBS7, so the neighbours' crosstalk is part of the
       pass windows that training centres on, but not of the eye in operation, where the neighbours
       are independent. At ss the lane bit passed from 187 to 378 ps at the last offset thresholds
       against a 1e-12 eye from 256 to 364 ps, and both slicers sat 22 ps early (0.129 UI).
     - serious
     - None yet. The model can train with each neighbour carrying its own shift of the pattern,
       which put the ss slicers within 1 ps of the eye's centre. At tt the same pattern left them
       11 to 14 ps late, because the centre of a pass window at offset thresholds is not the
       centre of a lopsided 1e-12 eye, so the pattern alone is not the answer. The row stays on
       the pending list (eye_width_long).
     - model: ``test_neighbours_carry_their_own_shift_of_the_pattern`` (values against a direct
       sum, both orders of the shifts, a wrong count fails); ``python3 -m model.breakdown`` on the
       model benches' parameters at ss and tt (d4d2ca9), figures sampling_rule and
       sampling_error_uncorrelated_training
   * - R3-22
     - The long-channel eye does not reach 0.3 UI at tt with the measured preamplifier (0.287 UI)
       and is far from it at ss (0.129 UI). At tt the eye is 161 ps at its best threshold, and
       centring and the threshold take 18 ps. At ss the eye is 107 ps at its best threshold, of
       which crosstalk takes 90 ps and the preamplifier 66 ps beyond an ideal gain.
     - serious
     - A faster preamplifier (R3-23). In the model a preamplifier response 1.1 to 1.2 times faster
       gave 0.299 and 0.328 UI at tt, and 1.5 times faster 0.285 UI at ss. With the new pair the
       eye is 0.306 UI at tt and 0.267 UI at ss, so the row stays on the pending list.
     - model: ``python3 -m model.breakdown`` (tests/test_breakdown.py: a clean bit closed by jitter
       alone, neighbours quiet and halved against a hand figure, a one-pole response made faster,
       losses that add up to the trained width, garbled input fails) on the model benches'
       parameters at ss and tt (d4d2ca9, and 5c3512d with the faster preamplifier)
   * - R3-23
     - The preamplifier's pair was four separate 16/0.15 um devices a side (9.6 um2) behind a 2 um
       pad switch. Its gate and the switch made a pole at 4.9 GHz at tt and 3.1 GHz at ss (25 and
       38 ps of the step delay), and its drains held about 20 fF of the 46 fF on each output. The
       step delay into the two slicers was 83.8 ps at tt and 111.5 ps at ss (model benches on d752436).
     - serious
     - Pair of 40/0.15 um a side in four fingers with shared drains (6 um2, the slicer calibration
       trims the preamplifier's offset), pad switch and its vref copy 5 um wide, same tail and
       loads. Step delay 48.0 ps at tt and 60.0 ps at ss, gain 2.37 and 2.38, supply current and
       common mode unchanged, pad capacitance 5 fF lower.
     - ``benches/blocks/preamp_speed.sp`` at tt, ss and ff on the cells of d752436 and 5c3512d;
       model bench at tt and ss on 5c3512d (eye_width_long, eye_width_short, trained_codes);
       ``python3 -m model.breakdown`` on its parameters
   * - RV-7
     - The preamplifier was one small-signal table at 0.15 V.
     - moderate
     - The model builds the receiver from the rising and the falling step at the operating swing,
       measured in the preamplifier deck with the slicers clocked, each referred to the pad on its own.
       A bit is the rising step's response less the falling step's response one UI later, and the
       kickback stays in the records.
     - model: ``test_receiver_uses_each_edge_in_its_own_right`` (rising and falling delays of 10 and
       40 ps in both orders), ``test_garbled_preamp_file_fails``, ``test_text_in_preamp_file_fails``
       and the missing-file and missing-delay cases of ``test_bad_parameter_file_fails``.

Review of the strobe path
-------------------------

The strobe-path work was read as netlists, benches, model, logic and documents, with the delay bench,
short decks at tt and ss and one whole sign-off run. The rows below are the cases that concern the
delay lines, the byte's shared clocks and the benches. The cases on the eye and training come with
that work.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 31 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R4-1
     - The budget counted about 330 CPU s and 270 MB a lane deck and sized the memory pool from
       older figures.
     - moderate
     - The pool takes each deck's measured peak. Measured here, a deck costs far more than the
       budget counted (a lane deck 3.16 GB and over 2200 CPU s at tt, about 0.85 MB a MOSFET),
       so the 40-minute, 8 GB target is not met and ci_time stays on the pending list.
     - CI wall time and peak memory in the README; deck sizes in ``benches/lane.tcl``
   * - R4-2
     - ck4 and ck4b clock the stage-two flops of all eight lanes from a flop output sized for three
       flop clocks, and every bench loads them with one lane. With the byte's load the hand-off lost
       bits at every corner, and the shared strobe's eight deskew inputs moved the even clock 95 to
       138 ps later.
     - serious
     - Byte clock drivers and the byte's loads in every deck that holds the divider or the strobe
       line, lumped so that a deck stays within the pool (``hier/byte.spice``). The drivers and the
       lane's loads are built and ran on the clocking bench at tt; the lane, DQS path and clocking
       decks take them once ss, ff and the lane have run on them.
     - pending row byte_loads; ``tests/test_byte_loads.py`` (four flops against one lumped flop)
   * - R4-3
     - The fine decks time weight w on an edge that sees weight w+1, so the model's tables read flat
       at the last step and every coarse boundary of the model loses one step.
     - serious
     - The delay bench sets a position while the line is idle and times each weight on its own
       edges. The model bench's weight decks built the same way have not run yet.
     - pending row model_delay_tables
   * - R4-4
     - The delay bench's fit of the tree paths had as many bursts as unknowns and spread one early
       burst over every select bit (rising spans of 13 to 125 ps at ss).
     - serious
     - No composition: every strobe code is timed on its own edges, the deskew line at codes 0, 63
       and both sides of every coarse boundary.
     - delay bench (``make delay``), partial runs at tt and ss; delay rows on the pending list
   * - R4-5
     - At ss the first bursts of a deck were not settled, and identical bursts differed by 4.7 ps.
     - serious
     - A 15 ns lead and an untimed copy of the first burst in every deck, refused beyond 1 ps, and
       no pulse before the seventh of a burst timed.
     - delay bench; its first-burst check refused the ss run of 1df1f71 at 4.6 ps
   * - R4-6
     - A tap_mux level takes 1.7 to 2.0 FO4 and falls later than it rises at ss, the first preamble
       pulse leaves the complement roots 112 ps wide at ss, and the group enables take up to 2.2 ns
       to settle.
     - serious
     - One-hot trees with a gated leaf a tap and NAND3, NOR2, NAND2, NOR2 levels, group enables
       decoded from the leaf enables, and a strobe driver for the byte's shared strobe. Built and
       measured on the trees bench (1.02 to 1.12 FO4, enables within 1.17 ns), not in the lane yet,
       and the levels' fall against rise reaches 24.1 ps at ss.
     - pending rows tree_levels and dqs_first_pulse
   * - R4-11
     - The model and lane benches of a corner shared one run of the block decks through a lock and
       a folder of the run.
     - moderate
     - Each bench runs its own block decks.
     - ``benches/lane.tcl`` model and lane_long modes; CPU time by bench in the datasheet
   * - R4-12
     - The demux margins were pin to pin, and the clocking bench centred its input bits 30 ps after
       the slicer clock where the slicer's aperture is 80 to 134 ps.
     - moderate
     - Margins as slack beyond each flop's own setup and hold from a data-edge sweep, and input bits
       on the slicer's measured aperture. Built and run at tt, not in sign-off yet.
     - pending row demux_slack
   * - R4-17
     - The byte's loads on the lane's supply would add about 0.55 to 0.65 pJ/bit.
     - serious
     - The other lanes' loads on a supply of their own, the drivers charged to the lane, and the
       energy printed by block group. The one-hot trees give back only about 0.14 mW at the trained
       code, so the milliwatt is still to be found.
     - pending rows energy_breakdown, tree_toggling and byte_loads
   * - R4-18
     - Every code on both edges in 20 CPU minutes a corner does not fit.
     - serious
     - Every strobe code is timed in the delay bench alone. Measured here it takes about 8 CPU hours
       at tt and 17 at ss a corner, so it runs outside sign-off.
     - delay rows and delay_bench on the pending list

Review of the documents
-----------------------

The README, the datasheet and the pending list were read against lane runs in the byte.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 31 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R5-1
     - Byte failures of prbs_long and energy, lost first bits, trailing strobe periods, the
       logic's slicer residual, pbias settling, stale trained codes and retraining were missing
       or overstated.
     - moderate
     - Each stated as run.
     - pending byte_loads, burst_start; datasheet Operation, Trained codes
