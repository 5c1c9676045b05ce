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
   * - strobe_g0..g4, strobe_f1..f7
     - in
     - strobe code: coarse tap in Gray code, interpolator step as a thermometer
   * - deskew_g0..g2, deskew_f1..f7
     - in
     - deskew code of the bit, the same encoding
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

Results against the specification
---------------------------------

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
     - ``signoff sim signoff/lane.toml channel``
   * - channel_long_loss
     - 8.75 to 9.25 dB
     - 9.001 dB
     - channel model
     - same
   * - channel_pulse_match
     - at most 5 %
     - 1.36 % (long through pulse)
     - ngspice ladder against scikit-rf
     - same
   * - prbs_long_typical
     - 0 bit errors
     - 0 errors in 309 bits (three runs of 103)
     - schematic, tt
     - ``signoff run`` in ``.ci/run``, lane_long at tt, model codes
   * - prbs_long
     - 0 bit errors at every corner
     - ss and ff open
     - schematic
     - pending
   * - prbs_long_bits
     - at least 254 bits
     - 309 bits at tt
     - schematic
     - as prbs_long_typical
   * - strobe_range, strobe_step, strobe_monotonic, deskew_range
     - 560 ps, 16 ps, 0 ps, 150 ps
     - open: the every-cycle delay bench shows -50 to +64 ps steps at coarse boundaries and is not in the configuration yet; settled codes give 1330 to 2118 ps range, 3.3 to 11.8 ps steps and 323 to 526 ps deskew range
     - schematic
     - settled: ``signoff sim signoff/lane.toml model --corner C``
   * - slicer_residual_offset
     - at most 12 mV
     - 4.2 mV worst of 30 mismatch samples
     - schematic, tt
     - ``signoff sim signoff/lane.toml slicer --corner tt``
   * - eye_width_long
     - at least 0.3 UI
     - 0.14 (tt), 0.13 (ss), 0.22 (ff) UI
     - model estimate
     - ``signoff sim signoff/lane.toml model --corner C``
   * - eye_width_short
     - at least 0.3 UI
     - 0.72 (tt), 0.65 (ss), 0.74 (ff) UI
     - model estimate
     - same
   * - trained_codes
     - 0 mismatches
     - logic not built
     -  
     - pending
   * - energy
     - at most 5 pJ/bit
     - 6.17 pJ/bit at tt
     - schematic
     - as prbs_long_typical
   * - model_agreement
     - at most 20 %
     - 17.4 % at tt, worst of three runs (300 ps transistor, 352 ps model)
     - schematic and model
     - as prbs_long_typical
   * - logic and flow rows
     -  
     - not built
     -  
     - pending

Rows not met yet are listed in signoff/pending with their reasons. Energy excludes the termination, which
draws from the pad, and the synthesised logic, which is not built.

Delay codes per corner
----------------------

The lane bench times every coarse tap of the strobe and deskew lines on lone DQS edges, the interpolator
steps on each line alone, and the absolute delay from the DQS pad crossing to each slicer clock with the
strobe running (strobe code 0, deskew 32). A code's delay is the tap delay plus the interpolator step. The
table summarises the parameter files that the lane bench wrote (schematic).

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - DQS pad to even slicer clock, strobe code 0, deskew 32 (ps)
     - 2388
     - 3176
     - 1853
   * - DQS pad to odd slicer clock, the same codes (ps)
     - 2358
     - 3132
     - 1829
   * - coarse unit, strobe and deskew lines (ps)
     - 51.6
     - 66.3
     - 41.9
   * - strobe range, codes 0 to 255, from taps and steps (ps)
     - 1641
     - 2118
     - 1330
   * - interpolator steps (ps)
     - 5.2 to 6.3
     - 3.3 to 10.1
     - 3.6 to 4.7
   * - step across a coarse boundary (ps)
     - 9.9
     - 3.6
     - 11.8
   * - deskew range, codes 0 to 63 (ps)
     - 402
     - 526
     - 323
   * - DQ pad to the slicer's sampling instant, before its clock edge (ps)
     - 42
     - 47
     - 38

The figures come from ``signoff sim signoff/lane.toml model --corner C`` (schematic). These are settled
codes. The delay bench (benches/delay.sp), which steps the code every strobe cycle, is what the strobe rows
must be judged by once the code select is redesigned (see the results). The whole tables are in each run's params.toml.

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

Trained codes
-------------

The training logic is not built yet, so no code has been trained by the logic. The codes below are the ones
that the model computes by the training rules, which the transistor lane uses at the same corner.

.. list-table::
   :header-rows: 1

   * - code (long channel)
     - tt
     - ss
     - ff
   * - strobe
     - 54
     - 69
     - 75
   * - deskew, bit 0
     - 32
     - 32
     - 32
   * - vref
     - 28
     - 35
     - 22
   * - trim even, odd, DQS
     - 16, 16, 16
     - 16, 16, 16
     - 16, 16, 16

No bit is flagged at any corner. At ss the deskew codes of three bits are marginal (noise moves them by
more than one step with a probability above 1 %), and no other outcome is marginal. The trims stay at 16
because the nominal offsets are below half a step. The codes come from ``python3 -m model`` on the corner's params.toml, as the
lane bench runs it (model).
