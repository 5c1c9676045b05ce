# nile-strobe read lane
SIGNOFF ?= signoff
CONFIG := signoff/lane.toml

.PHONY: lane model slicer channel test check plots clean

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

plots:
	python3 -m model.plot_channel

clean:
	rm -rf build spec
