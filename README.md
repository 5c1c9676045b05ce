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
 DQS_t, DQS_c ---> same channel, pair ---> dqs_receiver --> strobe_delay -+-> deskew_delay -> clock_buffer
                                           (5-bit trim)     (32 taps,     |   (8 taps + fine, one a bit)
                                                             8 fine)      +-> divider (one a byte)
```

## Results

| row | limit | figure | source | run |
|---|---|---|---|---|
| channel_short_loss | 2.75 to 3.25 dB | 3.005 dB | channel model | `signoff sim signoff/lane.toml channel` |
| channel_long_loss | 8.75 to 9.25 dB | 9.001 dB | channel model | same |
| channel_pulse_match | at most 5 % | 1.36 % (long through pulse) | ngspice ladder against scikit-rf | same |
| prbs_long_typical | 0 bit errors | 0 errors in 309 bits (three runs of 103) | schematic, tt | `signoff run` in `.ci/run`, lane_long at tt, model codes |
| prbs_long | 0 bit errors at every corner | ss and ff open | schematic | pending |
| prbs_long_bits | at least 254 bits | 309 bits at tt | schematic | as prbs_long_typical |
| strobe_range, strobe_step, strobe_monotonic, deskew_range | 560 ps, 16 ps, 0 ps, 150 ps | open: the every-cycle delay bench shows -50 to +64 ps steps at coarse boundaries and is not in the configuration yet; settled codes give 1330 to 2118 ps range, 3.3 to 11.8 ps steps and 323 to 526 ps deskew range | schematic | settled: `signoff sim signoff/lane.toml model --corner C` |
| slicer_residual_offset | at most 12 mV | 4.2 mV worst of 30 mismatch samples | schematic, tt | `signoff sim signoff/lane.toml slicer --corner tt` |
| eye_width_long | at least 0.3 UI | 0.14 (tt), 0.13 (ss), 0.22 (ff) UI | model estimate | `signoff sim signoff/lane.toml model --corner C` |
| eye_width_short | at least 0.3 UI | 0.72 (tt), 0.65 (ss), 0.74 (ff) UI | model estimate | same |
| trained_codes | 0 mismatches | logic not built | | pending |
| energy | at most 5 pJ/bit | 6.17 pJ/bit at tt | schematic | as prbs_long_typical |
| model_agreement | at most 20 % | 17.4 % at tt, worst of three runs (300 ps transistor, 352 ps model) | schematic and model | as prbs_long_typical |
| logic and flow rows | | not built | | pending |

The model's eye widths are estimates at 1e-12 with 2 ps rms random jitter on DQ and on DQS and both
neighbours switching at random. The trained width is twice the smaller margin from either slicer's trained
sampling point to the edge of the 1e-12 eye. On the long channel the eye itself is open 170 to 185 ps at the
trained threshold, but training centres on the PRBS7 pass window, which sits about 40 ps from the centre of
the 1e-12 eye, and the odd slicer clock is 25 to 45 ps from its half period.

The lane bench sends PRBS7 from bits 0, 40 and 80 in three runs at once. Bits are summed over the runs and
the eye agreement is taken at the worst run. The plots are in doc/: the channels'
loss and crosstalk (`channel_loss.png`, from `model/plot_channel.py`), the transistor eye at the slicer input
beside the model's eye for the same bits (`eye_long_lane.png`, a tt run of the lane deck from bit 0 with the same codes, drawn by
`measure/plot_eye.py`), and the model's statistical eye and bathtub on the long channel at tt
(`eye_long_model.png`, `bathtub_long_model.png`, from the model run of the tt lane bench).

Each figure names the run that made it and whether it comes from the model, from the schematic
(transistors, no layout) or from an extracted layout. No block is drawn yet. A rate from the model is an
estimate with 2 ps rms random jitter on DQ and on DQS, and ngspice's devices are silent in transient, so the
transistor runs give a bit count, not an error rate. Rows not met yet and parts not built yet are listed in
`signoff/pending`, with their reasons.

Until the training logic is built, the lane runs with the codes that the model computes by the training rules
(offset calibration, strobe centring, deskew and vref centring). No code is tuned by hand.

## Running it

```
make lane     # the transistor lane on the long channel at the typical corner, with its figures
make check    # unit tests, then `signoff run signoff/lane.toml` whole, then the pending list
```

`make check` is what CI runs (`.ci/run` installs the Debian and Python packages first). The project needs
ngspice 45, Tcl 8.6, Python 3.11 with the packages in `requirements.txt`, the SKY130 PDK under `$PDK_ROOT`
and `signoff`, the project's sign-off tool. `signoff run` ends with one verdict line, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failed item is on the pending list.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | leaf cells, one hand-written SPICE subcircuit a file |
| hier/ | parents: strobe_delay, deskew_delay, divider, demux, lane |
| channel/ | channel parameter files and the ngspice ladder writer |
| model/ | the statistical eye, the training rules and the channel networks |
| measure/ | stimulus, bit compare, eye width and energy of a transistor run |
| benches/ | the lane bench (`lane.tcl`), block decks, delay, slicer and channel benches |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design failures and plots |
