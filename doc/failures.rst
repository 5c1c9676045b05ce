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

Model
-----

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
