# nile-strobe read lane
SIGNOFF ?= signoff
CONFIG := signoff/lane.toml

.PHONY: lane model slicer channel test check plots crossed delay dqs_start dqs_gap trees clean

lane:
	$(SIGNOFF) sim $(CONFIG) lane_long --corner tt

model:
	$(SIGNOFF) sim $(CONFIG) model --corner tt

slicer channel:
	$(SIGNOFF) sim $(CONFIG) $@ --corner tt

test:
	python3 -m pytest -q tests

check: test
	$(SIGNOFF) run $(CONFIG)
	cat signoff/pending

# Plots of a lane_long run folder at one corner, by default the tt lane of the last sign-off run
RUN ?= build/signoff/lane/spec/lane_long/tt
LABEL ?= signoff run, lane_long
plots:
	python3 -m model.plot_channel
	python3 -m model $(RUN)/params.toml --channel long --draws 0 --out build/plots --label "$(LABEL)"
	cp build/plots/eye_long_model.png build/plots/bathtub_long_model.png doc/
	python3 -m measure.plot_eye $(RUN)/lane_0_0/waves.txt $(RUN)/pattern_0_0/pattern_long.csv \
		--t-start 20e-9 --t-stop 91.5e-9 --out doc/eye_long_lane.png \
		--title "$(LABEL), $(notdir $(RUN)), run from PRBS7 bit 0 (schematic) against the model"

# Crossed corners, run once outside sign-off: every block bench at each crossing of benches/crossed.toml
CROSSED := slow_cold fast_hot_low slow_passives_low fast_passives_high
CROSSED_BENCHES := slicer model clocking
crossed:
	mkdir -p build/crossed
	pids=""; \
	for corner in $(CROSSED); do \
		for bench in $(CROSSED_BENCHES); do \
			$(SIGNOFF) sim benches/crossed.toml $$bench --corner $$corner --out build/crossed/$$bench-$$corner \
				> build/crossed/$$bench-$$corner.log 2>&1 & pids="$$pids $$!"; \
		done; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	grep -h -e '^row' -e 'exited' -e 'not measured' build/crossed/*.log; exit $$status

# Delay bench of both lines at every corner, run outside sign-off (about two CPU hours a corner)
delay:
	mkdir -p build/delay
	pids=""; \
	for corner in tt ss ff; do \
		$(SIGNOFF) sim benches/delay.toml delay --corner $$corner --out build/delay/$$corner \
			> build/delay/$$corner.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	grep -h -e '_ps = ' -e 'pulses' -e 'exited' build/delay/*.log; exit $$status

# DQS path cases at every corner outside sign-off: strobe pulses at the start of a burst, node by node
# (dqs_start), and two bursts one idle strobe period apart on the short channel with the termination off,
# edges counted at the slicer clocks and the divider (dqs_gap)
SHOWN_dqs_start := -e 'pulses_lost' -e 'positions_differ' -e '_narrowest_ps'
SHOWN_dqs_gap := -e 'dqs_gap_'
dqs_start dqs_gap:
	mkdir -p build/$@
	for corner in tt ss ff; do \
		$(SIGNOFF) sim benches/dqs_start.toml $@ --corner $$corner --out build/$@/$$corner \
			> build/$@/$$corner.log 2>&1 || exit 1; \
	done; \
	grep -h $(SHOWN_$@) build/$@/*.log

# Tap tree levels against the kit's FO4, group enable settling and the shared strobe's edges at every
# corner, run outside sign-off
trees:
	mkdir -p build/trees
	for corner in tt ss ff; do \
		$(SIGNOFF) sim benches/trees.toml trees --corner $$corner --out build/trees/$$corner \
			> build/trees/$$corner.log 2>&1 || exit 1; \
	done; \
	grep -h -e 'fo4_ps' -e 'level_' -e 'enable_settle' -e 'shared_' build/trees/*/spec/trees/*/command.log

clean:
	rm -rf build spec
