Design failures
===============

Each entry is a failure met while the lane was built: what was seen, why, and what changed.

Channels
--------

Through pulse 35 to 47 % off the scikit-rf pulse
   The first ladder took the lumped share of the capacitance away from the ground capacitor instead
   of the T-line share. The ground capacitor is now the Maxwell ground part less the T-line share
   and less the charge held in the dielectric branches.

Skin resistors 31623 times too large
   ``ladder.tcl`` read the skin term (given at 1 GHz) as if it were per square root of a hertz.
   It is now scaled by the square root of 1e9.

Pulse error of 4.2 % from a drooping skin chain
   A plain geometric R-L chain fell to 0.93 to 0.98 of the target resistance at its band edges.
   The stages below the band are folded into one branch and those above it into a series
   inductance, which brought the error to 1.4 %.

Short channel 0.16 dB lossier than the model
   The lumped part sat at one end of each section, which matters with the short channel's open end.
   It is now centred between two half T lines.

First channel loss 2.3 and 6.7 dB
   30 um board lines were not lossy enough for 9 dB at 1 GHz in about 95 mm. The board line is now a
   25 um fine line with rough copper (0.9 ohm/mm at 1 GHz).

Channel ladder too slow for the lane
   38 sections took 25 s for 8 ns. Going to 3, 7 and 20 sections and KLU cut it to 6 s with the pulse
   error at 1.36 %.

Pads, termination and reference
-------------------------------

Reference steps looked uneven (2.99 to 3.30 mV)
   Each point of a DC sweep over the codes started from the previous solution and stopped at the
   default reltol. The tap sweep now runs at reltol 1e-6.

Tap ratios drifted 1.7 % at ss and ff
   The kit widens poly at ss, which lowers a narrow resistor's body resistance by about 3.4 %. The
   top resistor now mixes a long 1.41 um piece, whose drift runs the other way, and the ratio holds
   within 0.3 %.

Parallel resistor legs counted once
   The kit's res_high_po ignores ``mult`` and ``m``. Parallel legs are separate instances.

Receivers and bias
------------------

Bias stuck with pbias at 0.31 V
   With a 2.9 kohm reference and 1/1 NMOS devices the NMOS side could not carry the current that the
   PMOS loop asked for. The reference is 6 kohm and the NMOS devices are 2/1.

Input pair out of headroom at 0.15 V
   The kit's pfet_01v8 threshold is about 0.75 V at L = 0.15 um and about 1.0 V at L = 0.3 to 0.5 um.
   Input pairs use L = 0.15 um and only the mirrors are long.

Bias start-up of 6.8 ns
   pbias followed vdd through about 1.4 pF of tail gates, and a start-up that watched nbias let go
   early because nbias had coupled up without current. A replica now compares the pbias current with
   half the nbias current and pulls pbias down until it is near its final value (2.3 to 3.1 ns).

DQS receiver with 20 mV of hysteresis
   Cross-coupled inverters between strobe_t and strobe_c gave hysteresis, which would break offset
   calibration. They were replaced by a complementary source-follower assist.

DQS duty-cycle error of 23 ps at ss
   The rising edge of each second stage comes from a PMOS and the falling edge from an NMOS mirror,
   and the two drift apart with the corner. The follower assist and retuned tails brought it to 7 ps.

DQS noise referred through rails that rest near ground
   The first noise bench read the DQS receiver's noise across strobe_t and strobe_c. At the trip both
   rails rest at about 0.16 V, where their differential gain was 3 at ss, 11 at tt and 41 at ff, so the
   pad-referred figure hung on how the drivers sat in that state. The noise is now taken at the mirror
   outputs (near 1.05 V, gain 3 to 9 from the pad), which gives 0.57 to 0.89 mV against 0.42 to 0.84 mV.

Slicer
------

PMOS input at L = 0.5 um barely conducted
   At a 0.5 V input common mode the pfet_01v8 threshold near 1 V at that length left no headroom. The
   input pair is 20/0.15, which keeps 3 um2 of gate.

Reset devices too weak
   Internal nodes stayed charged into the next evaluation and a -50 mV input was decided wrong.
   Stronger reset devices fixed it.

PMOS-input StrongARM too slow at ss
   A 5 mV input took 510 to 580 ps at ss with a 0.65 V common mode. The slicer is now a double-tail
   design with a PMOS input stage and an NMOS-input latch (320 to 350 ps).

Output latch biased the decision by 50 mV
   The NAND latch loaded the two latch nodes differently with its state. Buffers and a latch that
   sets and resets q and qb directly removed it.

Trim lines kicked by the input stage
   The rise of the input stage's source node coupled into the trim gates, giving -48 mV at code 16
   and non-monotonic steps at the major carries. Local drivers sized to each bit fixed it.

Current-steering trim did almost nothing
   A shared tail shorted d1 to d2 through the trim switches. Each trim unit has its own source now.

Trim step varied 3.6 times over the input common mode
   Constant-current units scale with the pair's transconductance. Mixing current and capacitor
   units per code cut the variation to about 1.5 times.

Delay lines
-----------

Units of 83 to 136 ps
   A minimum-size keeper fought a minimum-size rail inverter. The rail inverter is now 0.84/2.0 with
   a minimum keeper (50 ps at tt).

Late input ahead of the early one
   The true tree root drove eight interpolator gates while the complement root drove one inverter.
   Both roots are now buffered equally inside fine_delay.

Tree outputs 80 to 100 ps apart
   The tap_mux pull-up stack was too weak for its pull-down. It is now 1.26/0.5.

Interpolator spacing of 0.75 to 1.4 units over the corners
   Early and late came through different slews. fine_delay now re-drives both as a rail pair and
   takes the late input through a unit-like stage.

First taps alternating 46 and 79 ps at ss
   Twelve latch clocks on in_t skewed the input rails. The latches are clocked through one extra
   delay_unit.

Codes stepped every cycle give mixed codes and lost pulses
   The selected path is 1 to 3.6 ns long, longer than a strobe period, so a latch on the line's own
   input lets an edge take its tap from one code and its fine setting from the next, and a coarse
   change can swallow a strobe pulse. The delay bench shows steps of -50 to +64 ps at the coarse
   boundaries. No latch clock on the present structure fixes it. The strobe_step and
   strobe_monotonic rows stay pending until the code select is redesigned.

Held units slowed the running ones by half
   The first delay_unit with an enable put 4/0.15 and 1.68/0.15 rail switches under the 0.84/2.0
   inverters. On a chain loaded like the strobe line a unit took 77 and 98 ps on its two edges,
   against 58 and 65 ps without the switches, because the switches sit in series with every pull and
   the keeper then fights a weaker inverter for longer. The switches are now 20/8.4 and the inverters
   0.97/2.3, which gives 57 and 65 ps on the same chain and 53 ps a unit in the strobe line at tt.
   A weaker keeper (L = 0.3 um) made the unit slower, not faster, because its larger gate loads the tap.

Taps past the fourth not timed at strobe code 0
   The lane bench times every coarse tap on lone edges at strobe code 0, where the line now holds
   every unit past the first four, so those taps never moved. The strobe-path deck now overdrives the
   line's group enables so that every unit runs. At coarse position 5 the gated line and the line
   with every unit forced on put taps 4 to 6 and the line output within 0.2 ps of each other.

A held unit loads its tap less than a running one
   A held unit's rail switches float its rails, so its input devices form no channel. On the chain a
   tap whose next unit was held arrived up to 2.5 ps early. The line runs every unit up to k+2, so
   taps k and k+1 always drive a running unit, and only taps that no code uses at that position see
   the difference (0.6 ps at tap 7 in the strobe line at position 5).

Clocking and demux
------------------

Word check failed on correct words
   In ngspice control lines ``>`` and ``<`` redirect output. The benches use gt, lt, eq and ne.

Demux sampling point moved 150 ps
   The delay_unit was resized while the divider was tuned. The divider's delay is now a count of
   units with named end rails, retuned when the unit changes.

Clock buffer duty-cycle error of 25 ps at ss
   The first two stages switched above mid-supply. A wider input NMOS and pass gate and a p/n ratio
   of 2 in the second stage brought it to 5 ps or less.

Slicer arrival assumed 0.8 ns too early
   The divider was tuned for slicer outputs 0.3 to 1.0 ns after the shared strobe. The lane bench
   shows about 1.37 ns at tt with deskew 32 (1.13 ns of deskew path and 0.24 ns of slicer clock to
   q). At tt and deskew 32 the demux still samples inside the window, with about 280 ps of hold
   margin, but at ff the sampling point falls on the data change. The demux timing over corners is
   open.

Duty step flat over the corners (6.8, 6.9 and 6.7 ps at tt, ss and ff)
   The first trim switched its load capacitors with NMOS switches alone. An NMOS switch passes only
   up to vdd less its threshold, which at ss lies close to the mid-supply crossing, so the load
   counted for less at ss and for more at ff, the opposite of the deskew step. Transmission gates
   pass the whole swing, and the step now follows the drive: 6.3, 7.6 and 5.4 ps.

Duty steps shrank from 5.4 to 3.3 ps over the code range
   The trimmed inverter took its input straight from the rail splitter, whose slow edge was still
   rising while the load charged, so each added unit bought less delay. An inverter ahead of the
   trim stage gives it a sharp edge.

Duty trim saturated at ss, steps of 1 ps near code 15
   A 0.42 um pull-down could not empty the trim node with all 15 units on within half a period, so
   the next rise started from above ground. The pull-down is now 1.0 um.

Duty steps 1.5 to 2.5 ps long at codes 4 and 8
   Binary weights drawn as one wider switch and capacitor were not exact multiples of the unit.
   Every weight is now made of unit cells.

Demux hand-off setup of 120 ps at ss, deskew 63
   With the divider on the strobe's rising edges, ck4 sat at the centre of the 2 ns window at tt
   and deskew 0, but the window moves about 0.9 ns later at ss and deskew 63 and 0.24 ns earlier
   at ff and deskew 0. The divider now counts falling edges, which moves ck4 half a strobe period
   later.

Even decisions taken with 87 ps of setup at ss, duty code 0
   The slicer's clock to q is about 310 ps at ss, and duty code 0 moves the odd clock 60 ps early, so
   the odd edge that takes the even decision came close behind it. That flop's clock now passes
   through two inverters (about 190 ps at ss), taken from its hold side, which had more than 600 ps.

Lane bench
----------

Strobe delays read 1 ns short
   The bench first searched each clock edge as the first crossing after the previous stage's, with
   the strobe running at 1 GHz. The strobe path is about 2.4 ns long at tt, so an edge from an
   earlier cycle was taken. The bench now times lone rising and falling DQS edges first, and then
   searches the running clock's edges near those delays.

Lone edges and a running strobe differ by 30 ps
   The first edge after a long idle comes 30 ps later than in steady operation. The model takes the
   running-clock delay, which is what the lane sees.

Lane runs spent minutes before the first time step
   ngspice's default subcircuit expansion grows with the square of the instance count: 270 s for
   the lane. HSPICE-compatible parsing (``set ngbehavior=hs``) does it in about 17 s with identical
   results on a delay line.

About 20 % of the bits wrong in the first transistor lane
   The lane bench wrote the DQ path delay as the preamplifier's delay plus the slicer's aperture. The
   slicer decides an aperture after its clock edge, so the pad is sampled the preamplifier's delay
   less the aperture before the clock edge. The sign error moved every sampling point about 208 ps
   (twice the aperture) towards the eye's edge. The model now takes preamp delay minus aperture, and
   the trained strobe code at tt moved from 86 to 54.

Operating point lost at ff
   With KLU, the whole lane's operating point at ff failed through gmin and source stepping on a pad
   diode node. SPARSE converges. The strobe path deck uses SPARSE; the long lane deck keeps KLU for
   speed, so the lane at ff is open.

Lane runs killed for memory
   ngspice keeps every node of a transient unless told otherwise, about 2.5 GB for a 75 ns lane run.
   Nine lane runs at once (three corners, three runs each) ran the machine out of memory and the ss
   runs were killed. The lane deck now saves only the word lines, rxclk, the preamplifier outputs and
   the supply current.

Whole-lane decks hold 2.4 GB from their start
   The kit defines each transistor as a subcircuit whose model bins sit inside it and depend on the
   instance's width and fingers, so ngspice builds a private copy of the bins for every transistor.
   An inverter chain measures about 0.8 MB a transistor with ``set ngbehavior=hs`` and about 2 MB
   without it (100 against 400 inverters at tt, maximum resident size). No deck option removes the
   copies, so the lane's memory is fixed by its transistor count. Benches now run at most two decks
   at once, and a whole-lane deck waits for one of four machine-wide slots (a lock file each).

Two lane runs from PRBS7 positions 0 and 63 compared 191 of 254 pairs
   Both runs had DQS rising at even bits, so about half the positions reached the same slicer in
   both runs. With 127 compared bits a run, two runs cover every position on both slicers only if
   the second hands every bit to the other slicer. The second run now starts DQS one bit later
   (strobe phase 1) on the same PRBS7 stretch, and the bench prints the pairs it covered.

A coarser time step made the lane no cheaper
   A whole tt lane run from bit 0 with a 10 ps step gave the same bits, eye width (293.12 against
   293.11 ps) and energy (6.1977 against 6.1973 pJ/bit) as with 5 ps, and took as long, because the
   edges in the delay lines set the step. A 20 ps step stopped with a time step too small at a pad
   diode 1 ns into the run. On a 14 ns piece of the same deck, reltol 2e-3 saved 7 % and device
   bypass 16 %, and gear integration and a 10 ps step cost more. The deck keeps 5 ps and the
   default tolerances until a whole run checks the cheaper options.

KLU still fails the lane at ff
   An operating point of the whole lane at ff with KLU went through dynamic and true gmin stepping,
   source stepping and a transient operating point, and failed after 700 CPU seconds. The lane deck
   takes SPARSE at ff and KLU at tt and ss.

First time step lost at the DQ pad diode
   In the sign-off run the tt lane deck with strobe code 60 stopped at 0.05 ps with a time step too
   small at the DQ pad's diode, while the same deck with code 54 had run through. The failure repeats
   exactly, and gear integration does not help. A gmin of 1e-11 S instead of 1e-12 S (18 pA at
   1.8 V) lets the deck start, and so does a 1e12 ohm shunt at every node. The lane deck takes the
   larger gmin at every corner.

Block stage of the sign-off run at 21 GB
   With six lane slots the six lane-bench and model-bench block stages each ran the whole-lane strobe
   path deck (2.4 GB) beside a line deck of 1 GB, so the machine held 21 GB for a few minutes, over
   the 18 GB asked. The lane runs later held about 15 GB. The line decks now take a slot too, so at
   most six large decks run on the machine.

Lane at ff too slow for sign-off on SPARSE
   SPARSE ran the ff lane at about 0.85 ns a minute, so its deck ended past the bench's 100 minutes.
   Ramping the supplies from zero lets KLU start from the unpowered lane, but then the reference tap
   was still 11 mV off and pbias 12 mV off their operating points 24 ns later (ff, ramp over
   0.3 ns). The ff lane now runs twice: SPARSE finds the operating point (about 2.5 minutes) and
   writes its node voltages with ``wrnodev``, and the KLU transient starts from them with ``uic``.
   On a 4 ns test at ff pbias and the reference tap started within 1.3 mV of the operating point, and
   the run went at about 3 ns a minute.

Cheaper lane deck checked on a whole tt run
   A whole tt lane run (167 bits, strobe 60, deskew 31, vref 28, trims 16) with bypass and reltol
   2e-3 against one with the default tolerances: 0 errors in 127 bits in both, eye width 293.29
   against 291.64 ps, energy 6.234 against 6.199 pJ/bit, rxd setup and hold 2021.4 and 1903.6
   against 2020.8 and 1903.0 ps, latency 9.416 against 9.432 UI, 30.4 against 37.7 minutes on a
   loaded machine. The cheaper run also had its supplies ramped from zero, which the deck does not
   keep (see above). With the lane's supply split into block groups for the energy breakdown, the
   same options lost the first time step at tt, and reltol 2e-3 alone lost the operating point (KLU,
   through gmin and source stepping). The lane deck takes device bypass alone, which started at tt,
   saved 16 % on a 14 ns piece and leaves the tolerances at their defaults.

Errors in the first 28 bits after an idle line
   The same default-tolerance tt run, compared from bit 5 instead of bit 29, had 6 errors, at sent
   bits 7, 8, 10, 13, 25 and 27, and none after. The same PRBS7 positions pass one period later, so
   the bits are lost to the start of the burst, not to the pattern. The cause is not found yet: the
   receiver's bias and the reference tap move by a few mV when data starts (seen at ff), and the long
   channel's slow tail gives the first bits a different history from the settled stream. The lane
   bench keeps 40 settling bits, and the fault is listed as open.

DQS receiver trip sweeps took eight minutes
   Every point of the receiver bench's 0.1 mV DC sweeps near the DQS receiver's trip needed gmin
   stepping, so three sweeps of 800 to 2000 points took 480 s at ff. Each sweep now finds the trip
   in 1 mV steps and then sweeps 3 mV around it in 0.1 mV steps. The bench's figures at ff were the
   same to the last printed digit and it took 79 s.

Bit errors at tt with the shared training rules
   In the sign-off run of commit 90ab573 the tt lane lost 5 and 6 bits of 127 in its two runs, with
   the codes that the logic trained on the model (strobe 39, deskew 32, duty 12, vref 28). The eye at
   the preamplifier output measured 149 to 153 ps, against 284 ps in a tt run of the same lane at
   strobe code 117 (codes from the rules before they were shared, no device bypass, no supply split),
   and the model expects 333 ps. The preamplifier's output eye does not depend on the strobe code
   except through the slicers' kickback, so either the kickback lands on the crossings at code 39 or
   the deck changes (bypass, zero-volt supply sources) cost accuracy. The same deck without device
   bypass lost its operating point under KLU (gmin stepping, source stepping and a transient operating
   point all failed at a reference-ladder body node), both at code 39 and at code 117. With bypass
   and the lane's supply unsplit, the same tt deck at code 39 gave an eye of 284.0 ps between 22 and
   45 ns, against 153.2 ps over the same window in the sign-off run. The split itself is harmless:
   with it, KLU's gmin and source stepping both failed at tt and the run went on from ngspice's
   transient operating point, which had not settled. The split deck started from an operating point
   that SPARSE found gave 285.5 ps and 6.137 pJ/bit over 22 to 45 ns, against 284.0 ps and 6.138
   pJ/bit unsplit, at about the unsplit deck's speed. That start did not hold either: in a whole tt
   bench with the split the run from PRBS7 position 63 lost its time step at 7.5 ns (trouble at the
   neighbours' pad supply), and at ss the split deck lost it at 39 ps (trouble at the lane supply),
   where the same start without the split ran on. Nodesets from SPARSE with KLU's own operating point
   lost the time step at a pad diode within the first 2 ns at tt, split or not. So the lane deck is
   unsplit again and takes KLU's own operating point at tt, and the energy breakdown by block is not
   printed yet.

No slicer clocks in the ss lane
   In the sign-off run of commit 90ab573 the ss lane delivered no words: rxd0 stayed high and the
   other word lines low, and the measurement found no rxclk edge with rxd changing on both sides.
   The block breakdown of the same run showed the clock buffer at 2 uA and the slicers at nothing,
   while the strobe line drew 2.8 mA. A 20 ns piece of the same ss deck without the split showed the
   cause: strobe_t swung only 0.02 to 0.74 V and the preamplifier output sat at -0.47 to -0.86 V
   differential. KLU's gmin stepping had converged to a false operating point (vref 0.64 V, nbias
   0.12 V, 77 mA drawn), where SPARSE finds the right one (vref 0.150 V, nbias 0.92 V, 1.55 mA). The
   lane bench now has SPARSE find the operating point at ss as it did at ff, and the KLU run starts
   from it with ``uic``. A 10 ns piece of the unsplit ss deck started that way ran through.

Strobe duty cycle still settling after an idle line
   In the sign-off run of commit 6868b9c the odd slicer clock came 73.7 ps early against the even
   one at tt and 49.0 ps at ss after training (3.0 ps at ff), the first three or four strobe pulses
   of each burst never reached the slicer clocks at tt and ss, and the one tt error sat on the odd
   slicer at bit 41. A run of the long DQS channel with the lane's pads alone shows why: the strobe
   idles with DQS_t low and DQS_c high, and the channel's slow tail keeps the difference at the pad
   at a negative mean once toggling starts (about -76 mV in the first nanosecond, -27 mV after 9 ns,
   with a swing of about 250 mV), so the high pulses start narrow and widen over tens of
   nanoseconds. The single-ended end of the strobe path narrows them further at tt and ss, while
   the model and the training take the settled duty cycle. At ss the run whose strobe starts a bit
   later lost one more pulse, so its words came 2.0 UI earlier and the bench refused the pair. The
   odd clock's error against the even one, averaged over 10 ns windows of the run from bit 0, went
   from -158 ps (10 to 20 ns) to -56 ps (80 to 90 ns) at tt, from -98 to -43 ps at ss and from -10
   to -2 ps at ff. So the lane is still well off the model at tt and ss late in the burst. The
   model takes the DQS path from a deck with no channel, where the DQS receiver sees full-swing
   edges, while in the lane it sees about 250 mV through the long channel. Not mended yet: the lines
   with two rails to the clock buffer, and a DQS path deck through the channel for the model, are
   the planned fix. A strobe preamble in the bench would not cover the tens of nanoseconds.

Sign-off run over its memory and time
   The sign-off run of commit 6868b9c took 68.5 minutes and held up to 19.7 GB. A whole-lane deck
   now holds 2.83 GB (3784 devices at about 0.75 MB each under the kit's models), up from 2.4 GB,
   because holding the line units still added 470 devices. The model bench runs every block deck
   of the lane bench again at its corner, including the strobe-path deck, which holds a whole lane,
   so the lane decks waited for slots until 22 minutes into the run. Six lane decks side by side
   already hold 17 GB. Not mended yet: the lines with even and odd trees need about half the tree
   cells of the present ones.

Pattern eye refused a short run
   The model shifts the aggressor pattern periodically and needs a whole PRBS7 period of sent bits.
   Each lane run now sends 140 bits.

Model
-----

Short channel training failed at ss
   Training samples several UIs after the bit boundary (3 to 5 ns at ss), but the cursors of the
   pattern were taken for phases within one UI, so the main cursor fell outside the window and no
   byte run was found. The cursor range now covers the phases in use, with a test.


Binomial probabilities overflowed
   scipy's binomial pmf overflowed where the chance of a one was essentially 0 or 1. Counts are now
   computed in the log domain.

Every byte run rejected
   Read literally, "no live bit's window touches either end" rejected every run on a clean channel,
   because the window a UI away overlaps the run by a few codes. The rule uses the window that the
   second sweep takes, the one nearest the byte centre.

Calibration ties
   With 1 mV of noise and a 7.5 mV step, the counts on either side of the trip point are 64 and 0,
   an exact tie. The model keeps the first code with fewer than 32 ones unless the code before it is
   strictly nearer 32. The logic must break the tie the same way.

Measurement code
----------------

Half the bits wrong on a synthetic lane
   The lane latency was longer than the time before the first word kept, so the first word held bits
   sent before t0. The compare settles at 30 ns, later than the lane latency.

Training model, revised rules
-----------------------------

Short channel trained 70 ps late
   On the example tt parameters (``tests/cases/params_tt_example.toml``) the short channel still
   passes about 20 strobe codes at both ends of the reference ladder, so the threshold offset grew
   to the ladder's ends (vref 0 and 126). That close to the rails the pass window is the settled
   part of the bit, which the preamplifier's pole puts late, and the trained strobe sat 70 ps late
   of the 1e-12 centre. The trained width fell from 0.74 to 0.50 UI (model estimate). It still meets
   the 0.3 UI row, but the rule needs a bound on the offset, which is a change of the training rules
   and is open.

Pass-window edges a UI off
   ``model.pattern`` first took the bits launched with a strobe edge as the bits that edge decides.
   A sampling phase more than one UI after the bit boundary decides a later bit, so the window was
   found a UI away (edges at -500 ps). The phase is now split into whole UIs, which pick the decided
   bits, and a remainder.

Expected codes on a noise boundary
   With the noiseless outcome as the answer, one random byte got a strobe code that only 40 % of the
   noise draws reached, 58 % ending one code lower, and every deskew code moved with it, so most
   deskew codes came out marginal. Each code is now expected at its median over the draws and each
   flag at its more likely value.

Noise draws too slow
   The window search took 0.3 s a draw on the short channel, where the offset climbs 31 times. The
   windows of a bit are now found in one sorted pass, and the end check looks only at bits that pass
   at code 0 or 255, which brought a draw to about 0.1 s.

Training logic
--------------

No byte run at two thresholds
   Every offset sweep of the centring failed, although each bit passed at both thresholds. The logic
   compared each bit's checker phase at the upper threshold with its phase at the lower one, but the
   two are different bursts, and each burst starts at its own point of the pattern. Phases are now
   compared only within one burst, and the byte passes where it passes at each threshold.

Deskew clipped on a bit with a calibrated offset
   In the +-40 mV calibration case one bit got deskew 63 and a clipped flag. Its residual offset of
   5 mV left its even run at the last offset a little under 16 codes, so the run was ignored and the
   nearest run a UI away was taken. Bit runs now have no minimum length; the 16-code minimum applies
   to the byte run only.

Deskew select wrong in reset
   The bench decoded deskew 36 instead of 32 after reset. The reset pattern of the even tree select
   was the Gray code written backwards (110 for 011).

Kind of measurement lost
   The sequencer read whether a measurement was a DQS count from the unit's request, which lasts one
   cycle, so a DQS calibration would have run a slicer burst. The kind is now latched with the request.

A nearly ideal channel trains to an error
   On a bench pulse with a symmetric 80 ps edge and no other ISI the pass window at the mid-level
   spans all but two codes of each UI, so gap bridging joined the windows of neighbouring UIs into one
   run that touched code 0, and training ended with timing_error. Real channels close the eye by far
   more than two codes. The bench's hand-style pulse now carries a quarter of its main cursor on each
   neighbour.

Byte run a UI early on the model's cases
   On the model's example cases the logic trained strobe 30 where the model expected 130, with every
   deskew code off by the same UI. At the vref start code a bit window reached code 0 and voided the
   run near 30, but the narrower windows at the offset thresholds cleared it, and the offset sweeps
   took the earliest valid run wherever it lay. A run at an offset is now taken only where it overlaps
   the plain run, in the logic and in the model.

Byte runs voided by bits they did not count
   The logic voided a byte run for any bit window that touched an end, and the model for the window
   that the per-bit sweep would take for any live bit, so a bit a UI off could void a good run on one
   side and not the other. A first version of the fix still voided the run at 80 to 165 on the random
   short-channel byte in the model, because one bit's window of the UI before reached code 0 and
   overlapped the run's first three codes. Only a window that holds a code where the run counts its bit
   now voids the run. The two sides also read the top end differently (window open at code 255 against
   last pass at 255), and both now use the edge flag's rule, a last pass within two codes of the end.

Start vref 0.15 V in the model
   The model started the strobe sweep at the tap nearest a fixed 0.15 V (0.25 V on the short channel),
   while the bench writes VREF_START from half the pulse's settled level. With the termination spread
   the two differ by several codes at ss and ff. The model now takes the bench's rule.

Final vref on different runs
   The model centred the widest unbridged vref run where every counted bit passed, and the logic the
   longest bridged run where five bits passed. Both now take every live bit that passed the phase check,
   bridged over gaps of two codes.

Offset one code short at the end of the ladder
   On the tt short channel the logic stopped at offset 62 because a step of 2 would leave the ladder,
   while the model tried 63 (vref 0 and 126), and two duty codes came out 2 and 3 steps apart. The logic
   now steps by one code there.

Even runs cut short where the odd slicer errs
   At ss the logic set deskew 2 to 3 codes later than the model on several bits. A bit's checker seeds
   from seven decisions, four of them odd, and a seed with an odd error voids the even count as well.
   Near the even window's early edge, where the odd slicer still errs a few percent of the time, whole
   stretches of codes failed, because the bench's seed positions advance in a fixed pattern and hit the
   same bad bits on every lane. The checker now keeps a state that predicts a word within two bits and
   reloads only otherwise, and the model gives each measurement the probability that the checker counts
   from the right state, one draw for both slicers.

Eye-scan points wrong after a one-step code
   With the trained strobe one code off the model's, 20 eye-scan points read against the model's map,
   all on the border between two classes. The model's map now marks a point decisive only when its four
   neighbours are in its class, as the generated cases already did.

Model-pulse cases no longer built
   ``make_cases.py`` still called the parameter file's earlier delay-table API (deskew without an edge,
   a fine-step table), so its model-pulse cases could not be regenerated. It now reads the per-edge
   deskew tables and the duty step.

DQS receiver
------------

Hysteresis from the rails only 1.2 mV
   The first hysteresis steered seven trim units of current into one load of the input stage or the
   other, following the rails, and should have moved each trip point by 3.5 trim steps (about 12 mV).
   It gave 1.2 mV at tt. The rails of the former cell both rest near 0.17 V for a difference within
   about +-26 mV at tt (strobe_t rose at +28 mV, strobe_c fell at -26 mV), because the mirror outputs
   balance near 1.05 V while the rail drivers trip near 0.8 V, so neither rail moved until far past the
   balance. A weak latch across the rails alone still left both low between -8 and +8 mV at tt, and
   with wider pull-ups and the steered current, between +0.7 and -10.6 mV at ss. Without the latch the
   rails overlapped at ff instead. The mirror NMOS are now 2 um wide, which brings their balance level
   to the drivers' trip, and the latch (0.84 um pull-ups) and three steered units stay. Both are off
   while cal is asserted. On a slow ramp at the pads the two rails then switched within 0.1 mV of
   each other at tt, ss and ff (checked before the trim units were shortened, see below).

Trim step 2.89 mV at ss
   Doubling the trim units (0.42/2 um) gave 3.37 mV a step at tt but 2.89 mV at ss, so code 31
   reached only 43.3 mV above code 16. The units are now 1.8 um long.

Burst bench read a pad duty error of -497 ps
   The first burst bench counted the pad's zero crossings from time zero, and the idle pads ripple
   around zero before the preamble (crosstalk and the channel's tail), so the rising and falling
   crossings it paired came from different periods. It now counts from the third data period and
   takes each falling crossing after its rising one.

DQ path delay search stuck at its range ends
   The first preamplifier deck gave a DQ path delay of -115 ps on a rising step and 285 ps on a falling
   one, each at an end of its search range. The search's bounds were first set while the linearised plot
   of the step runs was current, so every later run's plot hid them and the bisection worked on stale
   values. The deck now returns to the const plot before the search, and passes the clock edge and the
   pad offsets on as variables.

Long-channel eye below 0.3 UI with the loaded preamplifier
   With the preamplifier's measured steps into two clocked slicers in place of its small-signal table
   into 8 fF, the model's long-channel eye at tt is 0.256 UI (128 ps trained width), against 0.316 UI on
   main's model at 0cbb178 (model bench at tt, commit e58abd3). We compared the widest 1e-12 opening over
   thresholds from 30 to 70 % of the one level on that run's figures, outside the bench: main's pulse
   from the same run's AC table with the bare pad gives 182.5 ps, the new pulse 161.5 ps, and the new
   pulse with the bare pad's 199.8 fF in place of 256.7 fF 161.9 ps. The loss is the preamplifier's own
   slower, compressed response at the operating swing and the slicers' kickback, not the pad. It is not
   fixed yet, and eye_width_long stands on the pending list.

Byte run refused on random short-channel bytes
   In the model 8 of the 20 random short-channel bytes (seeds 4, 9, 12, 13, 15, 17, 18 and 19 of the
   tt example) ended in a timing error, and the logic shared the rule. An early bit's window of the
   next UI ran to code 255 and voided the run at codes 86 to 169, although that window sits on another
   checker phase. The end test now looks only at windows on the run's own phase. In the logic a bit's
   open window counts only if the byte counted the bit in it before the run was taken.

Even tracker in earliest mode during the odd sweep
   In the odd sweep the logic fed its even tracker with bits that pass on both slicers, in earliest
   mode, and took deskew and duty only where that tracker found a run. A bit whose even and odd runs
   share no code at the offset thresholds got no deskew or duty and then a phase flag. The even tracker
   now follows the even slicer alone, nearest the byte centre, in both bit sweeps.

DQS receiver trim lost in a dead-strobe time-out
   The logic calibrated the 16 slicers first. Their counts need rxclk, so with a dead strobe the
   calibration timed out before it reached the DQS receiver, and the time-out put the receiver's trim
   back to 16, where its hysteresis may not hold an idle strobe. The DQS receiver is now calibrated
   first, since it needs no strobe, and keeps its code through later time-outs.

Checker mismatch count wrapped at 16
   The checker counted the mismatches of a word in four bits, so a word in which all 16 decisions
   mismatched read as zero and the seeding kept a wrong state. The count now has five bits.

Dead strobe also silenced the DQS receiver's calibration in the bench
   The bench's event model held dqs_level low whenever the case had a dead DQS, even with cal_dqs
   asserted, when the receiver's inputs are tied to vref and the strobe plays no part. Once the
   receiver was calibrated first, a dead-strobe case would have read code 0 with a low flag. The event
   model now decides dqs_level from the receiver's offset and noise during calibration whatever the
   strobe does.

DQS trip points outside the receiver bench's triangle
   At ff, 1.71 V and 105 C (``make crossed`` at 43092cf) the model bench stopped in its receiver deck:
   ngspice found no crossing at code 0. That deck times each code's two trip points on a slow triangle
   about a centre placed from a 3.4 mV step, and the triangle reached 45 mV either side. There the step
   is 4.7 mV and the hysteresis 27 mV, so code 0 falls at about -103 mV, 49 mV below its centre. The
   triangle now reaches 90 mV either side at the same 3 mV/ns, so each code takes 121 ns instead of
   61 ns; the offset and hysteresis on that deck moved by less than 0.01 mV, and the deck holds 425 MiB
   instead of about 350.

Two-rail lines
--------------

Fine steps of the strobe line read one period off
   With the two-rail line the lane bench's fine table at tt read 985, 993, 1002 and 1010 ps for
   weights 0 to 3 and then 11 to 31 ps, because the line's insertion at code 0 in that deck (about
   1 ns at tt, more at ss) reached the strobe period, and the output edge searched from the input
   edge was the previous pulse's. The bench now takes the output edge by its count from the start of
   the strobe.

Line idle state lost with both receiver rails low
   With DQS pulled low on both legs between bursts, the DQS receiver on this branch, which has no
   hysteresis yet, drives both strobe_t and strobe_c low. The two-rail units then settle with their
   rails in the wrong order, so at tt the strobe line's out_t idled high and every edge came half a
   period off, and at ss the line passed none or one of the two pulses of a burst at codes 0 to 4.
   The line needs complementary input rails while idle, which the receiver's hysteresis must give.
   The line checks now hold DQS differentially low between bursts.

Strobe line output stuck at ss
   At ss the strobe line's output never moved, while every tap toggled. Each tree root drove the
   gates of eight interpolator units directly (about 10 um of gate and 8 fF of wire) through the
   tap_mux's stacked pull-ups, so the roots swung only between 0 and 1.1 V, and 0.8 and 1.7 V, and
   the mix nodes stayed below 0.5 V. fine_delay now takes each of its four inputs through a 0.84/2.0
   inverter, and it is placed between the four roots, so a root wire is estimated at 3 fF instead of
   the 8 fF of a root that crossed a 32-leaf tree. With both changes the roots swing fully at ss,
   and the first pulse of a burst leaves the strobe line 360 ps wide against 496 ps for the second
   (ideal input, code 0, every unit running).

First tap pair uneven with the receiver's edges
   Driven by the DQS receiver at ss, the strobe line's tap 1 came about 32 ps after tap 0 on the
   rising edge and about 105 ps on the falling edge, while every later spacing is close to the
   75 ps unit. The receiver's two outputs do not switch together, and the cross-coupled units pull
   the rails into step over the first taps. The interpolator follows the local spacing, so its
   steps at that pair were 0.3 to 4.8 ps rising and 11.0 to 13.3 ps falling, monotonic but over the
   10 ps target. Nothing is changed yet. A first unit that only aligns the rails, ahead of tap 0,
   would take the skew out of the code range.

Delay bench
-----------

First burst after a wider position lost a pulse
   In the first tt run of the delay bench the burst at strobe position 14 that followed position 0
   came out 35 ps late on the rising edge and 17 ps early on the falling edge, and the slicer clocks
   saw one pulse of two. The codes changed 0.87 ns before the first edge reached tap 3, and unit 4,
   enabled by that change, still delayed the edge on one rail by 270 ps. The bench now sets each
   burst's codes as soon as the previous burst has left both lines, 1.6 ns before the next edge
   arrives. The lane changes codes only in long idle gaps, so it is not exposed.

Code step with edges in flight leaves the strobe line off
   Stepping the strobe code from 7 to 8 while a burst runs (delay bench at cd2ca66, tt, schematic)
   added and swallowed no pulse, but the three pulses after the step left the line 38 ps later on the
   rising edge and 16 ps earlier on the falling edge than code 8 set while the line was idle, and they
   were still drifting by about 1 ps a period. The deskew line's step from 31 to 32 in the same
   burst left its edges up to 41 ps beyond both codes. The strobe step in an earlier reduced run gave
   the same figures. The cause is not found yet. Some node of the line keeps a state from the step that a
   change in idle does not leave, so the step stands on the pending list (code_step_in_flight).

Tree-path fit spread one early burst over every select bit
   The delay bench at cd2ca66 composed each code from tap timings, a fit of the tree paths against
   their Gray select bits and the interpolator's curves, with exactly as many bursts as unknowns. At ss
   one early burst read 15 to 20 ps low, and the fit spread that error over every select bit, so the
   rising spans came out 13 to 125 ps where the taps are 70.8 ps apart, while every whole-code check
   still agreed within 1.9 ps, because the checks only tried paths the fit had seen. The -171.8 ps step
   came from the same fit. The bench now times every strobe code on both edges on its own and composes
   nothing.

First bursts of a deck not settled at ss
   At ss the first bursts of the old bench's first deck lost a pulse on one rail of the deskew output,
   and identical bursts back to back differed by 4.7 ps (0.7 ps at tt), so the bench gave no figure.
   The bias and the rails were still moving after the operating point. Every deck now idles for 15 ns
   and then runs an untimed copy of its first burst, and the bench fails when a code of the copy and of
   the burst itself differ by more than 1 ps on either edge.

Weights timed on the next weight's edge
   The model bench's fine strobe deck changed the weight every three strobe periods and timed the
   third output edge. An edge takes 0.78 ns at tt and about 1 ns at ss from its tap to the mixing
   node, and the next weight was loaded 0.72 ns after that edge left its tap, so weights 0 to 6 read
   the next weight's delay and the last step read flat (the entry on the interpolator's last step at
   tap 0). The model composed every code from that table, so each coarse boundary carried one lost
   step, about 14 ps at ss. The delay bench's decks now set a position while the line is idle and step
   the nine weights every two strobe periods, each change in the low phase of the line's input, where
   the code latches are open. The measurement takes, for each weight, the first rising and the first
   falling edge whose four tree roots all switch at least 0.25 ns after the change, and fails if any
   root of that edge switches after the next change. Weight decks for the model bench built the same
   way (commit 1df1f71) never ran and are not on main, so the model bench still composes from the old
   table (pending list, model_delay_tables).

First timed pulse of each position read early
   In the first run of the new bench (positions 0, 1, 15, 16 and 31 at tt, decks of 1df1f71,
   schematic) the first code of every position, timed on the second pulse of its burst, came 7 to
   12 ps early on the rising edge, so the step from code 7 to 8 read -2.85 ps and the step from 248 to
   249 read 15.8 ps, while the falling edges stepped evenly (6 to 9 ps). Through the channel and the
   receiver the second pulse reached the tree roots 14 ps ahead of a settled pulse and the third 1 ps
   ahead, and the deskew line's own delay still moved by 0.3 ps at the fifth pulse. The untimed copy
   agreed with the first burst within 0.94 ps, because it repeats the same start. At ss (positions 0,
   1 and 31, the same decks) the second pulse left the strobe line about 120 ps early, the steps read
   126 ps and -65 ps, the deskew output lost the low phase between the first two pulses on one rail at
   deskew code 0, and the copy differed from the first burst by 4.6 ps, which the bench refuses. The
   fourth and fifth pulses there still differed by 1 to 1.5 ps. The decks now time no pulse before the
   seventh of a burst, which adds about 5 ns a position. With the fifth pulse as the first timed one
   (positions 0 and 1 at tt, commit 73839e1) the steps over codes 0 to 15 were 5.4 to 8.3 ps rising and
   6.4 to 8.1 ps falling, and the copy agreed within 0.25 ps.

Delay decks ten times dearer than planned
   The plan counted 2.5 CPU s a simulated ns and 220 MB a delay deck. On this machine a deck of the
   new bench took 3740 CPU s for 156.5 ns at tt (24 CPU s a ns, 2732 MB) and 5665 CPU s for 115.8 ns
   at ss (49 CPU s a ns, 2720 MB), and the strobe line alone with its loads held 1.6 GB. The whole
   bench, about 1170 ns at tt and 1240 ns at ss, then takes about 8 CPU hours at tt and 17 at ss, far
   past what a sign-off run has. It carries a 480-minute time-out, runs outside sign-off
   (``make delay``), and only partial runs were made (see the pending list).

Strobe stimulus and sign-off run
--------------------------------

Lane deck lost its time step after a zero-difference idle
   With both DQS legs low from time zero, the tt lane deck (old receiver, old lines) stopped at 0.44 ns
   with "timestep too small" at the DQ pad diode, in both runs. The operating point left the DQS
   receiver's rails at a balance point (0.87 and 0.88 V at tt), from which the lines and the divider
   started undefined. A ``.nodeset`` on the two rails did not move the operating point off that balance.
   Each run now starts with both legs low and one UI of an earlier burst's postamble (DQS_c high) at
   0.5 ns, which sets the receiver's level, and div_rst is released at 2 ns. The receiver's hysteresis
   then holds that level through the idle. A 6 ns tt deck with the new receiver ran through the release
   and the preamble.

Receiver level set by a held postamble left a channel tail
   A first version held the postamble state (DQS_c high) from the operating point until 0.5 ns. The long
   channel's tail of that DC level moved the pad crossings 8 ns later by +45 ps (rising) and -37 ps
   (falling) against a run that started at a zero difference, which is the fault that the idle at a zero
   difference is meant to remove. One UI of postamble leaves no such tail.

Model eye of 0.205 UI once the strobe was timed through the channel
   The DQS path deck times the strobe from the DRAM model's burst through the long channel, where the
   first strobe-path deck used full-swing edges without a channel. On the old receiver and lines at tt it
   gave 649 ps from the pad to the even clock and 605 ps to the odd clock, so the odd clock was 44 ps
   early before trim, the duty code clipped at 15 and the model's long-channel eye fell from 0.316 to
   0.205 UI (model bench at 3071083). The two-rail lines and the receiver with hysteresis answer it.

DQS path timing blind to whole strobe periods
   The DQS path deck follows an edge from node to node, each node's edge the first after the node before
   it. The short-channel gap case counted pulses and showed that the path at code 0 holds more than two
   strobe periods (about 2.6 ns from the pad to the even clock at tt on the old lines), so the chain finds
   an edge of an earlier period at the line's output. The model's eye and codes are periodic in the
   strobe period and are not moved by it, but the absolute delay it writes is short by whole periods.
   The gap case counts pulses from the first preamble instead, with the divider released after the
   earlier postamble has passed.

Logic bench over its time-out
   On the model's 36 case files the logic bench took 40.4 minutes wall in two processes, over its
   20-minute time-out. It now runs four processes at niceness 10 (21.9 minutes wall, 60 CPU minutes on a
   loaded machine) and has 60 minutes.

Six lane decks did not fit a pool of 18 GB
   On the two-rail lines a whole-lane deck peaks at 3.09 GB (tt), so the six lane decks of a sign-off
   run need 18.5 GB. With a pool of 18 GB the sixth waits until one of the others ends, about 45 minutes
   later, which takes its lane bench past the 100-minute time-out and the run near CI's two hours. The
   pool now holds 19 GB. The run's peak memory then exceeds the 18 GB that it aims at (ci_time).

Extra even clock pulse after the last postamble on the short channel
   In the model bench's gap case at tt (sign-off run of 2b1caf8) the even clock rose once more, about
   3 ns after the second burst's last pulse, so it counted 13 pulses of 12 sent. The odd clock and the
   divider counted right, and ss and ff counted every clock right. The edge follows the end of the last
   postamble, when the unterminated short channel settles from DQS_c high to a zero difference. Its
   cause is not found; the receiver's hysteresis (17.8 mV at tt) is the first suspect. It stays listed
   (dqs_gap).

Long-channel eye of 0.129 UI at ss
   In the sign-off run of 2b1caf8 the model's long-channel eye was 0.287 UI at tt, 0.129 UI at ss and
   0.323 UI at ff, with the preamplifier from its steps into clocked slicers, the two-rail lines and the
   DQS receiver with hysteresis. At ss both trained slicers sample about 22 ps early (even -21.8, odd
   -21.1 ps), against -7.0 and -3.7 ps at tt and +1.0 and +3.6 ps at ff, so the centring, not the duty
   trim, leaves most of the ss eye unused. The cause is not traced; the composed delay tables at ss have
   coarse-boundary steps of -10 to +50 ps, which the training's run edges see.

Model and logic benches past their time-outs in the sign-off run
   In the sign-off run of 2b1caf8 the machine carried a load of about 15 to 18 on 8 cores for its first
   85 minutes, with the six lane decks at niceness 0. The ff model bench reached its 60-minute time-out
   while the logic trained on its short-channel case, and the logic bench (60 CPU minutes in four
   processes at niceness 10) reached its 60-minute time-out too, so eye_width_short and trained_codes at
   ff and the four logic rows gave no figure. The time-outs of the model, lane and logic benches are now
   110 minutes and the clocking bench's 60, so that the niced benches finish once the lane decks are
   done. This was not checked by a whole run.

Training centred on an eye with correlated crosstalk
   At ss both trained slicers sat about 22 ps early (even -21.8 ps, odd -21.1 ps) and the long-channel
   eye was 0.129 UI (model bench at d4d2ca9, model estimate). In training every DQ carries the same
   PRBS7, so both neighbours switch with the victim and their crosstalk is part of the pass windows that
   training centres on, while the statistical eye takes the neighbours as independent. At the last
   offset thresholds (vref 23 and 41) the lane bit passed from 187 to 378 ps, while the 1e-12 eye at
   the trained threshold ran from 256 to 364 ps, so the rule put the sampling point 27 ps early and the
   codes took 6 ps of that back. With quiet neighbours the same rule sat 1.5 ps from the eye's centre
   (4 ps with the codes), and with the neighbours carrying the pattern 42 and 84 bits later in training it sat within 1 ps
   (``python3 -m model.breakdown``, figures sampling_rule and sampling_error_uncorrelated_training).
   Adding a whole strobe period to every strobe delay left every code and the eye as they were, so
   the DQS path deck's short absolute delay is not the cause. The fix is not made: the eye at its
   best threshold is 107 ps wide at ss, so even exact centring leaves it under 0.3 UI, and at tt the
   uncorrelated pattern moved both slicers 11 to 14 ps late instead, because the pass window at the
   offset thresholds is not centred on the 1e-12 eye when the eye is lopsided.

Interpolator's last step at tap 0 flat or backwards
   The model bench's fine strobe deck (``fine_strobe.sp``, tap 0, weights 0 to 7) gave steps of 7 to
   8 ps at tt and 8.5 to 9.6 ps at ss up to weight 6, then -0.6 ps at tt and +0.8 ps at ss from
   weight 6 to 7 (model benches at d4d2ca9, schematic). The deskew line's deck gave even steps of 9 to
   10 ps at ss. The model composes every code's delay from that table, so the step that weight 7
   loses comes back at every coarse boundary (about 14 ps at ss, where the taps are 70.8 ps apart).
   The cause is not traced; strobe_monotonic is not judged in sign-off yet (delay_bench on the
   pending list).

Strobe pulses at the start of a burst
-------------------------------------

These runs use the DQS path deck with the lane's timing (first data bit at 4 ns, div_rst released at
2 ns), strobe 50, deskew 34, duty 5 and DQS trim 16 at every corner, once with DQS_t rising at even bits
and once a bit later, as the two lane runs have it (``make dqs_start``, schematic, the circuit of
d4d2ca9 with the bench of ea14227). Every node from the receiver's rails to the slicer clocks and the
divider is counted over the burst. Each corner's two decks took 686 CPU s at tt, 1549 at ss and 1846
at ff (the last on a loaded machine), at 2.49 GB each.

.. list-table:: Pulses lost of the ten that a burst sends
   :header-rows: 1

   * - corner
     - DQS position
     - even clock
     - odd clock
     - divider
   * - tt
     - first, then a bit later
     - 0, 0
     - 0, 0
     - 0, 0
   * - ss
     - first, then a bit later
     - 0, 1 (3 edges of 20 missing)
     - 0, 1
     - 0, 0
   * - ff
     - first, then a bit later
     - 0, 0
     - 0, 0
     - 0, 0

Lane's lost strobe pulses were the end of the run
   The lane bench counted every even clock pulse of a lane deck against those sent, and read 2 or 3
   lost at tt and 3 or 5 at ss in the sign-off run of 2b1caf8. The strobe takes about 3.5 ns at tt and
   4.4 ns at ss from the driver to the even clock at these codes, and the deck stopped 1.5 ns after the
   postamble, so the last 2 pulses at tt and 3 at ss had not arrived. The run with DQS a bit later also
   expected one pulse more than it sends with 175 bits, and at ss it lost one more at the start (next
   entry). At tt the DQS path deck lost no pulse at any node in either position (commit ea14227). The
   lane deck now runs 5 ns past the postamble, and the count takes the strobe phase.

First strobe pulse lost in the deskew line at ss
   With DQS a bit later the preamble opens with a UI of DQS_c high after the zero-difference idle, so
   the long channel's first positive pulse is 443 ps wide between zero crossings at the pads. The
   receiver's output NMOS (1 um against a 3 um PMOS) leave both rails about 36 ps long high at ss, so
   strobe_c's first low pulse is 387 ps against 461 ps on strobe_t. The complement tap trees narrow it
   to 276 ps at the even tree's root, and the deskew line and clock buffer lose it: both slicer clocks
   miss the first pulse in that position and none in the other, while the divider counts all of them
   (commit ea14227, ss). At strobe 70, deskew 33 and duty 8, the codes that the logic trained on the
   ss model of 17ff7ce, the same deck at ss lost the first pulse at both clocks in the later position
   too, and none in the first. There the odd clock was 5.0 and 9.7 ps early against the even one
   before trim in the two positions (commit 76a5715's bench, schematic).

   Output NMOS of 1.5 um (commit 17ff7ce) brought the rails' duty error in the dqs_burst deck to
   -0.7 ps at ss, -15.7 ps at tt and -21.7 ps at ff (from +38.4, +12.9 and -1.8 ps). Both rails then
   carried 421 to 428 ps into the line and the even clock got every pulse at ss, but the odd clock still
   missed the first pulse in the later position. The complement trees took that pulse from 422 ps at
   the taps to 286 ps at their root, and they leave even settled pulses 415 and 572 ps long at ss, where
   the in-phase trees give 496 and 488 ps. At tt and ff the two kinds of tree agree within 10 ps. The
   complement trees hang on every unit's out_t and the in-phase trees on out_c, which is the one
   difference between them that we found; it is not traced further. The stronger NMOS also pulled the idle rails towards each
   other: the mismatch bench at tt gave a residual offset of 5.34 mV and four samples that left their
   level in the idle, so the change was reverted. The receiver's duty error and the complement trees'
   narrowing stand on the pending list (dqs_first_pulse).

Lane runs 2 UI apart at ss with every even clock pulse counted
   The ss lane bench on 17ff7ce (output NMOS of 1.5 um, the lane deck running 5 ns past the postamble,
   schematic) trained strobe 70, deskew 33, duty 8 and vref 32. Both lane runs counted every even clock
   pulse that they sent (strobe_pulses_lost 0, first data clock 4649.9 and 4668.0 ps), yet they
   delivered their words at 8.283 and 10.279 UI, and the run from DQS_t at even bits had 9 bit errors
   in 127 (the other none). Counted from the saved clocks, the odd clock of the run with DQS a bit later
   missed its first burst pulse (88 of 89), as the DQS path deck at ss had it, and the other run's odd
   clock and both even clocks missed none. The demux's phase flop counts the even clock's rising edges,
   so no lost even pulse explains the 2 UI between the runs. The cause is not traced; the odd clock's
   lost first pulse and the bit alignment of a run with errors are the first suspects. Each lane deck
   took about 2680 CPU s and 3.17 GB.

div_rst released before the line had settled
   The operating point leaves the DQS receiver at its balance point (0.87 V on both rails at tt) and
   the strobe line's output high. The earlier postamble sets the receiver low near 1.3 ns, and that
   level reaches the shared strobe at 2.72 ns at tt and 3.2 ns at ss, after div_rst is released at
   2.03 ns, so the divider takes one clock edge that no strobe pulse sent, and the odd clock rises once
   before the burst. Both lane runs share it, so their words still agree, but it breaks the rule that
   div_rst changes only while DQS is idle. Whatever fixed time the bench picks, the line's delay moves
   both edges by about 1.7 ns over the codes, so the idle before the preamble has to grow by about that
   much. It stands on the pending list (div_rst_release).

Held tree leaves cut the energy but grow the lane deck
   On the two-rail lines the lane drew 5.27 pJ/bit at tt (sign-off run of 2b1caf8). The DQS path deck
   with one supply a block group (schematic, tt, strobe 50, deskew 34, duty 5) put the excess in three
   places: every code latch switched clock inverters of its own at each strobe edge, every tree leaf
   whose selected input was a running tap toggled although only one leaf a tree is on the selected
   path, and units ran in groups of four past the selected tap. Leaves that are held still unless they
   are on the selected path, latches that take both clock phases from the line's latch clock unit, and
   units enabled in pairs took 0.40 pJ/bit off the DQS path, and a lane_long run at tt on those lines
   gave 4.875 pJ/bit with 0 errors in 254 bits (schematic). The leaf cells add
   about 400 MOSFETs to the lane, so a lane deck holds 3.42 GB (3.09 GB before) and takes about a fifth
   more CPU. Six such decks need 20.5 GB, over the 19 GB pool of the sign-off run, so one lane deck would
   wait for another to end (about 45 minutes), which the lane bench's 110-minute time-out does not allow
   for. The change stays out of the design until the lane deck holds less memory, and energy stays on
   the pending list.

Sign-off run near CI's time limit
   The sign-off run of 8f07c54 took 111.9 minutes and ended only because the ff lane bench reached its
   110-minute time-out. Its lane decks started 50 and 81 minutes after the bench: six lane decks of
   3.09 GB fill the 19 GB pool, and whenever one of the model or clocking benches' decks ended, the next
   of their niced decks took the memory before the waiting lane deck could. A rule that lets no niced
   deck into the pool while a niceness-0 deck waits was written and tried on small decks, but it would
   hold the model benches' larger decks until every lane deck had ended, which could push the run past
   120 minutes, so it was not taken without a whole run. The gap case of the DQS path, 10 to 22 CPU
   minutes and 2.5 GB a corner, moved out of the model bench to ``make dqs_gap``. The lasting fix is a
   lane deck that holds less memory (see ci_time).

Lane runs 2 UI apart at ss traced to the divider's start
   The demux's phase flop counts the even clock's rising edges and the byte divider counts the shared
   strobe, both from div_rst, so an edge that one of them takes and the other does not moves every word
   by one strobe period. Reading the saved rxclk and slicer clocks of the sign-off run of 8f07c54 gave
   two such edges. With div_rst released at 2.03 ns, before the earlier postamble's level had reached
   the shared strobe, the divider took one edge that no pulse sent, at tt and ss in both runs (rxclk
   toggled at 3.58 ns at tt and 4.29 ns at ss) but not at ff. At ss the run with DQS a bit later also
   lost its first even clock pulse. So tt delivered its words at 8.49 UI in both runs with no errors,
   ff at 10.69 UI, and ss at 8.26 UI with 32 errors in the run that lost no pulse and at 10.26 UI with
   none in the other, where the lost pulse made up for the extra edge. The demux hands over cleanly
   only in the relation of ff.

   The lane decks now send the first data bit at 7 ns and release div_rst at 6 ns. The earlier
   postamble's level reaches both slicer clocks by 4.8 ns at ss (the odd clock's last edge before the
   burst), and the first preamble edge, sent at 5 ns, needs about 2.7 ns at tt and 3.2 ns at ss at
   strobe 50 to reach the shared strobe. Four shortened lane decks (72 bits, the ss and tt lane folders
   and codes of the sign-off run of 8f07c54, the new timing, schematic) delivered at 10.26 UI in both
   ss runs and 10.49 UI in both tt runs, with no errors in 41 to 44 compared bits and no even clock
   pulse lost. The longer idle also let the long channel's tail from the earlier postamble die down, so
   the first preamble pulse reached both clocks at ss in the run with DQS a bit later. Each deck took
   about 1300 CPU s and 3.17 GB. The whole lane decks grow by 3 ns, about 3 % of their CPU. The whole tt
   lane bench on the new timing (commit 65e7965, schematic) compared 254 bits with no error, both runs
   at 10.493 UI, and its lane decks took 2975 and 2973 CPU s.

Preamplifier too slow for the long-channel eye at ss
   The model's long-channel eye was 0.287 UI at tt and 0.129 UI at ss (model benches on d752436), and
   the preamplifier alone cost 28 ps of the opening at tt and 66 ps at ss. Its step delay into the two
   clocked slicers was 83.8 ps at tt and 111.5 ps at ss (the same benches). The pair had four separate 16/0.15 um devices a side (9.6 um2, sized for offset
   although the slicer calibration trims the preamplifier's offset too). Behind the 2 um pad switch
   its gate made a pole at 4.9 GHz at tt and 3.1 GHz at ss, worth 25 and 38 ps of the delay, and its
   eight drains put about 20 fF on each output beside the slicers' 21 fF. The pair is now 40/0.15 um
   in four fingers with shared drains (6 um2) and the pad switch 5 um wide, with the same tail and
   loads. The step delay is 48.0 ps at tt and 60.0 ps at ss at a gain of 2.37 and 2.38, the pad has
   5 fF less at tt, and the model bench gives 0.306 UI at tt and 0.267 UI at ss (cells of 5c3512d,
   schematic block decks, model estimate). ss still misses 0.3 UI, mostly from crosstalk and the
   centring of the sampling points (see the pending list).

Tap trees slow and late-falling at ss
   With DQS a bit later the DQS path deck at ss lost the first preamble pulse at both slicer clocks
   (``make dqs_start`` with strobe 66, deskew 35 and duty 4, the lane's ss codes of the sign-off run
   of 8f07c54, schematic, commit d752436). The strobe line's roots still carried it, 374 ps wide on
   the in-phase trees and 289 ps on the complement trees, but it was 189 ps wide at sample_t, gone
   at sample_c and gone at both clocks. The first position and the divider lost none.

   A small deck of ten units, the four trees with all five levels and the interpolator, driven
   through two kit inverters a rail from 200 ohm with 60 ps edges, shows where the width goes. It
   ran by hand under ngspice with the kit's binned ss models. The units hand on a balanced pair
   (taps 501 and 499 ps high) even from input rails that are both 36 ps long high, so out_t and out_c
   of delay_unit are not the cause. The tap_mux levels are. Each level took about 230 ps at ss
   against 125 ps at tt, and fell later than it rose, so every root ran 557 ps high in a period at ss
   and 494 ps at tt. A root that runs long high widens the strobe pulse on the in-phase trees and
   narrows it on the complement trees, and a level that slow makes a short pulse shorter at every
   level. With the receiver's first pulse (443 ps at the taps) the in-phase roots were 234 ps wide
   and the complement roots lost it.

   We made tap_mux's pull-down stacks low-threshold nfets of 0.42 um in place of standard nfets
   of 0.5 um (commit 89efaec). The device count stayed the same and the gates got smaller. In the
   binned small deck the roots ran 497 to 500 ps high at ss, 493 to 494 ps at tt and 492 to 493 ps at ff,
   and the first pulse left all four roots 338 ps wide at ss. Under ngbehavior=hs an lvt instance
   also holds less memory, and the DQS path deck went from 2480 to 2316 MB.

   In the DQS path deck at ss with DQS a bit later (commit 89efaec, schematic) the first pulse then
   reached both clocks. It was 276 ps wide at the even clock and 244 ps at the odd one at strobe 66,
   deskew 35 and duty 4, and 231 and 124 ps at strobe 50, deskew 34 and duty 5. At the second code
   set the bench counted every pulse at every node in both positions. At the first it read one edge
   lost at each clock with DQS a bit later, which is the postamble's last edge: at those codes it
   reaches the clocks about 16.6 ns in, after the deck stops at 16.5 ns, and every earlier edge was
   there. The benches' continuous models still show the complement trees narrowing a settled strobe
   pulse at ss (456 against 518 ps at the strobe line's roots at strobe 66, 452 against 520 before the
   change). The small deck agrees once it runs under the header that signoff writes for ss: its roots
   run 542 ps high with standard pull-downs and 537 ps with the low-threshold ones, and the first
   pulse leaves the complement roots 310 and 336 ps wide. Under the continuous models the change
   won the first pulse by speed (55 ps less through the five levels) and hardly by balance, and the
   binned models had overstated what it does.

   The clocking bench on 89efaec (``signoff sim signoff/lane.toml clocking --corner C -j 2``,
   schematic) kept its rows at tt and ss (setup 221.7 and 140.8 ps, hold 286.6 and 363.4 ps, duty step
   0.941 and 0.881 of the deskew step, 0 errors in 160 bits, against 219.9, 138.6, 286.4, 367.8, 0.931
   and 0.871 in the sign-off run of 8f07c54), but at ff the demux hold margin fell to 98.5 ps (second5,
   deskew 0 and duty 0) against 100 asked and 130.9 ps before. The faster deskew trees bring the bit's
   clocks earlier against the byte's ck4, which the change does not move. The change was reverted
   (tap_mux is as at d752436 again), and the first pulse stays on the pending list (dqs_first_pulse)
   until the trees are faster at ss without costing the hand-off's hold at ff.

ff lane deck held back by the clocking benches' decks
   In the sign-off run of efa75c1, with each corner's block decks run once, the tt and ss lane decks
   started 23 and 25 minutes in and ended by 73 minutes, but the second ff lane deck waited from 36 to
   60 minutes for pool memory: the clocking benches' niced decks of 1.5 to 1.9 GB took the memory as
   it came free, because a lane deck needs 3.1 GB at once. That deck ended about 107 minutes into the
   run, against the lane bench's 110-minute time-out. While a deck at niceness 0 waits for the pool,
   no niced deck now takes memory (benches/run_deck.sh; checked with three small decks in a private
   pool, where a niced deck that fitted waited until the waiting niceness-0 deck had started). The
   clocking benches' decks at ss and ff then run after the tt and ss lane decks, so the clocking
   bench's time-out is 110 minutes. No whole run has been made with this rule.

One-hot tap trees
-----------------

The one-hot trees and the strobe driver were built and measured on their own benches (commits
16cd1c4 to d1c3fd1, recorded in the history by 94d4769), and are not in the lane yet, because no lane
deck has run on them.

Leaf delay set by the neighbouring tap
   The first one-hot leaf was an AOI22 over two taps with mirrored pull-up stacks. The idle tap's
   pfet sits in parallel with its own enable pfet, so it carries part of the selected tap's pull-up
   whenever the idle tap is low. At tt the leaf rose in 87.6 ps where the neighbour tap falls after
   the selected one and in 72.3 ps where it falls before (trees bench, uncommitted leaf), which would
   put a jump of about 15 ps into the rising edge at every other coarse boundary. A branch for each tap
   with its enable devices next to the output isolated the idle tap but took 103 ps falling and
   112 ps rising (1.47 FO4). With the tap devices next to the output it was fast, but the idle tap
   then joins a floating node to the output, and the padded leaf fell in 87.9 ps against 64.8 ps for
   a leaf whose neighbour was high. Every leaf is now a gate of its own (tap_gate, one tap and its
   enable), and the second level is a NAND3, so five levels still cover 17 leaves. The leaf's delay
   is then the same at every position within 1 ps at tt, ss and ff (trees bench, circuit of 89342ee).

Tree gates with uneven edges
   Sized as a 0.5/1.26 inverter, the NAND2 levels rose 13 to 14 ps later than they fell and the NOR2
   levels fell 15 to 17 ps later than they rose at tt, because the stacked pair of a NAND2 pulls down
   harder than one 0.5 device and the stacked pair of a NOR2 pulls up harder than one 1.26 device. The
   NAND2 pull-ups are now 1.5 um and the NOR2 pull-downs 0.62 um, which brought those levels within
   5 ps at tt (trees bench at 3055790, circuit of 89342ee, schematic).

Strobe timing read half a period off
   The trees bench first timed the shared strobe's rising edge from the mixing node's falling one and
   read 671 to 740 ps. The interpolator's output has the polarity of its mixing node, so each edge is
   now timed from the mixing node's edge of the same direction.

Trees bench decks slow and large
   The trees bench's first decks ran with a 2 ps step and saved every node, and a 23 ns deck of the
   strobe line with its loads took over ten minutes. With a 5 ps step, 10 ps at most, a 15 ns deck
   and only the timed nodes saved, a deck takes about 60 CPU s at tt. It still holds about 2.3 GB,
   about 0.8 MB a MOSFET, so each deck takes that much of the memory pool.

DQS path block deck ended by the kernel at tt
   A lane_long run at tt (commit 89342ee, schematic) stopped with ngspice exit 137 on its DQS path
   block deck after 473 s, killed by the kernel for lack of memory. The deck held 4.5 GB at its peak
   (4.4 GB in the same bench on the trees of e93838b), while the lane bench asks the memory pool for
   2400 MB for it, a size from before the byte's loads joined the deck, so the pool let more decks
   start than the machine could hold. The lane bench's size for that deck needs to follow the measured
   peak.

One-hot trees save little at the trained code
   The one-hot trees were meant to take most of a milliwatt off the DQS path. A deck of the strobe
   line, the lane's deskew line, its clock buffer and the divider on the lane's supply, with the
   byte's other loads on a supply of their own (tt, strobe 47, deskew 34, duty 5, 1 GHz strobe
   averaged from 6 to 14 ns, schematic), drew 6.00 mW with the tap_mux trees of e93838b, 5.86 mW
   with the one-hot trees and 6.15 mW with the one-hot trees and the strobe driver (commit 89342ee).
   At strobe 47 only units 0 to 7 run, so the tap_mux trees had about one mux a tree toggling off
   the selected path, and the trees can give back only about 0.14 mW there. The strobe driver costs
   0.29 mW, its own gates and drains at 1 GHz. It is kept for the edges it gives the byte's shared
   strobe, 72 and 65 ps from 20 to 80 % at ss against 256 and 211 ps without it (a deck of the
   interpolator, the driver and the byte's loads, cells of 89342ee), so the DQS path now draws 0.15 mW
   more at this code and the milliwatt has to come from elsewhere.

Tree levels' edges drift apart at ss and ff
   The levels that pull down through a stack (the gated leaf, NAND3 and NAND2) fall later than they
   rise at ss and earlier at ff, by more than one sizing can hold within 10 ps at every corner. In the
   trees bench (circuit of 89342ee, schematic) the gated leaf falls 10.1 ps later than it rises at tt,
   23.4 ps at ss and 0.6 ps earlier at ff, and the NAND2 level 1.6 ps later at tt, 20.5 ps at ss and
   9.6 ps earlier at ff. The kit's 0.5/1.26 inverter moves the same way (10.7 ps later at ss, 9.3 ps
   earlier at ff). Along a path the levels alternate between NAND and NOR, so a pulse leaves the five
   levels 0.9 ps wider at ss and 3.1 ps wider at ff than it entered, where each tap_mux level fell 24
   to 30 ps later than it rose at ss and the complement roots carried the first preamble pulse 112 to
   114 ps wide. The per-level figure stays over the 10 ps asked at ss. Gates with a stack on both
   sides would drift less, but they are slower.

DQS start bench stopped on an unknown flop
   ``make dqs_start`` at tt stopped at once with "unknown subckt" on a flop of the byte's clock loads:
   the DQS path deck has carried the byte's stage-two flops since e93838b, and the bench's cell list did
   not hold flop. It does now.

Byte clocks
-----------

The byte clock drivers, the lane's byte loads and the slack-based demux margins were built and run
on the clocking bench at tt (commits 3a21dfd to d53dad7, recorded in the history by 9ff17c4), and are
not in the lane yet, because ss, ff and the lane decks have not run on them.

Byte clocks too slow for eight lanes
   ck4 and ck4b came straight from the output stage of a divider flop, which was sized for three flop
   clocks. In a byte they clock the stage-two flops of all eight lanes (32 and 64 flop clocks) across
   about 400 um of wire. Copies of the clocking decks with the other seven lanes' flops and 35 fF more
   wire on each net (design review, Review of the strobe path, R4-2) gave a demux hold margin of 14.7 ps
   at tt with 5 of 40 bits wrong, 48.2 ps at ss with 9 wrong, and a setup margin of 0.8 ps at ff with
   7 wrong. Each net now has a two-stage driver of its own (byte_clock_driver), and every deck that holds
   the divider carries the byte's loads. A first driver with a 3/6 um output stage behind a 1/2 um
   input stage left ck4b with 204 ps rising edges (20 to 80 %) at tt. The cell as built (6/15 behind
   1.5/3.5) gives edges of 83 ps rising and 69 ps falling on ck4b and 59 ps on ck4, and 141 to 164 ps
   from the divider flop's q (study deck at tt, a toggling flop_reset into both drivers, 33 and 64
   toggling flops and 40 fF on the two nets, kit models at tt, schematic).

Flop window deck of 128 flops too slow
   The first deck that sweeps the demux flops' own setup and hold gave every one of 128 flops its own
   data source. Each data edge is a breakpoint, 2048 of them in 16 ns, and the deck had not ended after
   12 CPU minutes at tt. It now has 48 flops under test, and the rest of the byte's clock load is made of
   toggling flops that need no source. It still takes 685 CPU s and 2.0 GB at tt (clocking bench at
   6d03b15, schematic).

Flop setup and hold read one sweep step short
   The first window measurement took a flop's own setup as the widest lead at which it still failed.
   The true figure lies between that lead and the next one that passed, up to one sweep step (6 to 11 ps)
   further, so the slack came out too large by as much. The nearest passing lead beyond the last failure
   is now taken, which errs on the safe side. At tt the byte clock's flops went from -1.9 and 0.5 ps
   (setup and hold) to 3.8 and 6.1 ps on the same waves.

Hand-off moved late by the byte clock drivers
   The drivers add about 140 to 165 ps from the divider flop's q to ck4 and ck4b at tt, against a flop
   output that drove one lane's clocks directly. The hand-off was already late at ff: in the sign-off
   run of 8f07c54 the smallest hold margin at ff was 130.9 ps pin to pin at the second5 flop (deskew 0,
   duty 0), on ck4b, while ss had several hundred picoseconds of setup at the same flops. A later ck4 would
   have left about 50 ps of hold at ff. The divider now counts the strobe's rising edges, 500 ps earlier,
   and half reaches the quarter flops through a two-inverter delay (clock_delay), which is longer at ss
   than at ff and so moves the hand-off the way the bit's clocks move over the corners. At tt the
   stage-two flops then had 1052 ps of setup slack at deskew 63 and 453 ps of hold slack at deskew 0
   (clocking bench on f61c74e, schematic), so ck4 still sits about 300 ps late of the centre at tt.
   Scaling the tt timing by the old insertion figures of each corner puts the hand-off within about
   60 ps of its best position between the ss setup and the ff hold, with about 450 ps on each side, but
   ss and ff have not been run on this divider.

Decks and budget
----------------

Decks ten times the size and time the plan counted
   The plan counted about 330 CPU s and 270 MB for a lane deck at tt and 150 CPU s for a corner's block
   decks. Here a lane deck held 3.16 GB and had run 2234 CPU s, unfinished, when it was stopped (lane
   bench of e93838b at tt), and the model bench's block decks took 1670 CPU s at tt (dqs_path 441 s and
   4.3 GB with real byte loads, fine_strobe 404 s and 1.6 GB). The kit's transistor subcircuit holds its
   48 binned models, and a model parameter depends on the instance's width and fingers (rsh from nf/w),
   so ngspice copies the models for every MOSFET: about 0.85 MB each in a chain of 300 inverters under
   the sign-off header, with ngbehavior=hs or without it. A larger maximum time step did not help: the
   DQS path deck with at most 20 ps took 595 CPU s against 441 s at 5 ps on a loaded machine, because
   the lines switch somewhere in every few picoseconds. The budget and the pool are now taken from these
   measured figures, and the byte's loads are lumped (below).

Seven lanes' loads as separate cells
   The byte's other lanes first went into the decks as 84 separate flops on ck4 and ck4b and 21 delay
   units on the shared strobe, about 2300 MOSFETs, which took the DQS path deck from about 2.5 to 4.4 GB
   and a lane deck to about 5 GB, so six lane decks no longer fit the pool. A multiplier on a
   subcircuit instance (m=4) left the load unchanged in ngspice 45. One copy of a cell with every device
   n times as wide in n fingers keeps each finger's width and model bin and behaves as n copies in the
   same state: 28 flops and one such flop on the same clock agreed within 0.01 ps on both edges and
   0.02 % in supply charge at tt. hier/byte.spice is now generated that way from the cells by
   hier/byte.tcl.

Byte loads in the model's DQS path deck but not in the lane
   The byte's loads went into the DQS path deck first, where the model takes the strobe's absolute
   delay, while the lane decks still carried one lane. The model bench at tt (signoff sim at e93838b)
   then trained strobe 97, against 47 in the sign-off run of efa75c1, because the loaded shared strobe
   is later, and the transistor lane, without those loads, would have sampled away from the point the
   model trained. The change was reverted, and the byte's loads go into the DQS path, clocking and lane
   decks together (see Byte clocks).

Crossed corners
---------------

Long-channel eye of 0.196 UI at ss, 1.71 V and -40 C
   ``make crossed`` at 43092cf gave 0.196 UI at slow and cold and 0.271 UI at slow and hot with low
   passives, against 0.3. The duty trim had clipped at 15 on the lines of efaab94 and now trains 8 and 7,
   so the two-rail lines removed that cause. The model's breakdown at slow and cold gives 158.9 ps at the
   best threshold, 142.2 ps at the trained vref, and 44 ps lost to centring, with both slicers about 20 ps
   early; neighbours with their own shift of the pattern in training give 135.5 ps. No fix is built; the
   causes are those of the ss eye (crossed_slow_cold, crossed_slow_passives_low).

Eye-scan points read closed where the model called them open
   ``make crossed`` at 43092cf: at ff, 1.89 V, -40 C with high passives the logic's eye scan of the short
   channel read 3 to 5 errors at 3 points that the model called open (deskew 47 vref 106, deskew 55 vref
   40 and 69). The logic had trained strobe 71 and duty 6 against the model's 70 and 5, each within the one
   step that the logic bench allows, and the scan runs at the logic's codes: the model's own map gives 1.8e-3
   to 2.2e-3 at those points at strobe 71 and duty 6, against 2e-8 to 4e-8 at 70 and 5. The model took a
   point as decisive when its four neighbours on the deskew and vref axes were in the same class, which
   stands for one step of deskew or vref, not for a strobe step and a duty step together. Fix: the model
   takes each point's least and greatest error over every code that the logic may train (strobe, duty, each
   slicer's trim and the DQS receiver's trim, each up to one step) and calls a point open only when the
   greatest is under 1e-6 and closed only when the least is over 1e-2. On that crossing's parameters the
   case then had 7049 decisive points against 7506, none changed class, and the logic bench read no
   mismatch with the same seed (``python3 -m model`` on the parameters of the crossed run, then
   ``benches/logic/run_case.tcl``). The committed case files of the logic bench were not made again
   (logic_cases in the pending list).

Duty code two steps off at ss, 1.71 V and -40 C
   In the same run the logic trained bit 5's duty code 10 where the model expects 8. The model's noise
   draws on that crossing's parameters (1000 of them) give each bit 8 or 9 about half the time each and 10
   in 0.4 to 1.0 %, so each duty field stays under the 1 % at which the model lists it as marginal, while
   the chance that some bit of the case reads 10 is about 5 %. The logic bench gave that miss at 2 of 49
   seeds of the same case file (seeds 1 and 44) and none at the other 47, so the logic and the model agree
   on the chance; the miss comes from listing fields by their own chance, not by the chance that any field
   of a case moves. No fix is built (crossed_codes).
