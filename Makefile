# ----------------------------------------------------------------------------
# Makefile  --  set-up, channel, tests, lane and sign-off
# ----------------------------------------------------------------------------
PYTHON  ?= python3
CORNER  ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: kit setup channel channel-long plots run-plots test lane lane-explain blocks deser logic flow summer summer-sweep slicer-dnl ctle-scan crossed crossed-deser crossed-lane lane-2tap margin margin-lane margin-report signoff clean

# ---- set-up
# The kit is checked before anything that reads it, so that a missing kit says so plainly.
kit:
	@$(PYTHON) benches/check_kit.py

setup: build/.setup

build/.setup: requirements.txt
	$(PYTHON) -m pip install -q -r requirements.txt
	mkdir -p build && touch $@

# ---- generated channel (Touchstone, SPICE fit, loss plot)
channel: build/.setup
	$(PYTHON) channel/make_channel.py
	$(PYTHON) channel/fit_channel.py
	$(PYTHON) channel/pulse_check.py

# ---- long test trace through the channel tools, outside CI
LONG_TRACE = tests/cases/channel/long_trace.s2p
LONG_RUN   = build/dev/channel_long

channel-long: build/.setup
	OPENBLAS_NUM_THREADS=1 $(PYTHON) channel/fit_channel.py --touchstone $(LONG_TRACE) --out $(LONG_RUN)/long_trace.spice --run-dir $(LONG_RUN)
	OPENBLAS_NUM_THREADS=1 $(PYTHON) channel/pulse_check.py --touchstone $(LONG_TRACE) --netlist $(LONG_RUN)/long_trace.spice --run-dir $(LONG_RUN)

plots: build/.setup summer
	$(PYTHON) channel/plot_loss.py
	$(PYTHON) layout/plot_layout.py

# ---- plots of a finished sign-off of signoff/lane.toml, named after the run that made them
SPEC_RUN ?= build/signoff/lane/spec
RUN_NAME ?= $(SPEC_RUN)

run-plots: build/.setup
	$(PYTHON) -m model.plot_margin $(SPEC_RUN)/blocks/tt --out doc/img/bathtub.png --run-name "blocks bench at tt, $(RUN_NAME)"
	$(PYTHON) model/plot_training.py $(SPEC_RUN)/blocks/tt/trace.json doc/img/tap_training.png --title "Tap codes of the logic on the tt model, $(RUN_NAME)"
	for corner in tt ss ff; do \
	  $(PYTHON) benches/plot_eye.py $(SPEC_RUN)/lane/$$corner doc/img/eye_$$corner.png --title "Summer output, lane at $$corner, $(RUN_NAME)" || exit 1; \
	done

# ---- tests of the project's own scripts
test: build/.setup
	$(PYTHON) -m pytest -q tests

# ---- main job: the transistor lane at one corner
# signoff sim exits 1 when a row that it prints misses its limit, pending rows included, so the
# recipe prints every figure of the run before it passes that exit on.
LANE_RUN = build/lane-$(CORNER)

lane: kit build/.setup summer
	@status=0; \
	signoff sim signoff/lane.toml lane --corner $(CORNER) --out $(LANE_RUN) -j 2 || status=$$?; \
	echo "---- every figure of the lane bench ($(LANE_RUN)/spec/lane/$(CORNER)/figures.txt)"; \
	$(PYTHON) benches/lane.py figures $(LANE_RUN)/spec/lane/$(CORNER) || status=1; \
	if [ $$status -ne 0 ]; then \
	  echo "make lane: exit $$status. signoff sim exits 1 when any row it printed missed its limit,"; \
	  echo "a pending row included (only signoff run reads signoff/pending), or when the bench failed."; \
	fi; \
	exit $$status

# ---- the lane's crossing spread with one effect taken out at a time, outside CI
# Reruns the lane deck of a finished run (make lane, or a sign-off's run folder in LANE_DONE)
# once a case, EXPLAIN_JOBS at a time. EXPLAIN_CASES empty runs every case.
LANE_DONE     ?= $(LANE_RUN)/spec/lane/$(CORNER)
EXPLAIN_CASES ?=
EXPLAIN_JOBS  ?= 4

lane-explain: kit build/.setup
	$(PYTHON) benches/explain_jitter.py $(LANE_DONE) --out build/explain/$(CORNER) -j $(EXPLAIN_JOBS) $(if $(strip $(EXPLAIN_CASES)),--cases $(EXPLAIN_CASES))

deser: kit build/.setup
	$(PYTHON) benches/run_deck.py benches/deser_tb.sp --corner $(CORNER)
	$(PYTHON) benches/deser_check.py build/dev/deser_tb-$(CORNER)/deser_tb.dat

blocks: kit build/.setup summer
	signoff sim signoff/lane.toml blocks --corner $(CORNER)

# ---- drawn summer, written to build/layout/summer.gds
summer: kit
	$(PYTHON) layout/summer.py

# ---- sweeps outside CI: every tap code, every trim code
summer-sweep: build/.setup
	mkdir -p build/sweep
	sed 's/^set sweep = 0/set sweep = 1/' benches/summer_tb.sp > build/sweep/summer_sweep.sp
	$(PYTHON) benches/run_deck.py build/sweep/summer_sweep.sp --corner $(CORNER)

ctle-scan: build/.setup
	$(PYTHON) benches/ctle_scan.py --corner tt ss ff --rs 16.5 18 --cs 25.5 26.5 --load 3.95 -j 2

slicer-dnl: build/.setup
	mkdir -p build/sweep
	sed 's/^set full = 0/set full = 1/' benches/slicer_tb.sp > build/sweep/slicer_dnl.sp
	$(PYTHON) benches/run_deck.py build/sweep/slicer_dnl.sp --corner $(CORNER)

# ---- block decks at crossed corners, outside CI
CROSSED ?= ss_cold,ff_hot_low,ff_rwcs,ss_rbcs

crossed: kit build/.setup summer
	signoff sim benches/crossed.toml frontend summer slicer aperture clkbuf tap1_loop --corner $(CROSSED) -j 1 --out build/crossed/blocks

crossed-deser: kit build/.setup summer
	signoff sim benches/crossed.toml deser --corner $(CROSSED) -j 1 --out build/crossed/deser

# ---- the lane at the crossed extremes, outside CI
# One block deck at a time in each lane run, so that the two corners side by side keep to two
# cores. As in make lane, every figure is printed before the exit status is passed on.
CROSSED_LANE     ?= ss_cold,ff_hot_low
CROSSED_LANE_RUN  = build/crossed/lane

crossed-lane: kit build/.setup summer
	@status=0; \
	LANE_DECK_WORKERS=1 signoff sim benches/crossed.toml lane --corner $(CROSSED_LANE) -j 2 --out $(CROSSED_LANE_RUN) || status=$$?; \
	for corner in $$(echo $(CROSSED_LANE) | tr , ' '); do \
	  echo "---- every figure of the lane bench at $$corner ($(CROSSED_LANE_RUN)/spec/lane/$$corner/figures.txt)"; \
	  $(PYTHON) benches/lane.py figures $(CROSSED_LANE_RUN)/spec/lane/$$corner || status=1; \
	done; \
	if [ $$status -ne 0 ]; then echo "make crossed-lane: exit $$status, a lane bench failed"; fi; \
	exit $$status

# ---- the lane at one corner with TAP3 held at zero, outside CI
# The lane_2tap bench of benches/margin.toml on the 14 dB channel: the model's --taps 2, so the
# logic's override holds tap-3 at 0 while its circuit stays in place.
LANE2_RUN = build/lane2tap-$(CORNER)

lane-2tap: kit build/.setup summer
	@status=0; \
	signoff sim benches/margin.toml lane_2tap --corner $(CORNER) --out $(LANE2_RUN) -j 2 || status=$$?; \
	echo "---- every figure of the two-tap lane ($(LANE2_RUN)/spec/lane_2tap/$(CORNER)/figures.txt)"; \
	$(PYTHON) benches/lane.py figures $(LANE2_RUN)/spec/lane_2tap/$(CORNER) || status=1; \
	exit $$status

# ---- equalisation margin over the channel family, outside CI
# Channel fits, one blocks run a corner, then the step deck and the model at every loss,
# MARGIN_JOBS runs at a time. MARGIN_TAPS=auto runs the model's --taps 2 and 3 once the model
# takes them.
MARGIN_LOSSES  ?= 10 12 14 16 18 20 22 24
MARGIN_CORNERS ?= tt ss
MARGIN_TAPS    ?= auto
MARGIN_JOBS    ?= 2

margin: kit build/.setup summer
	$(PYTHON) benches/margin.py model --corner $(MARGIN_CORNERS) --loss $(MARGIN_LOSSES) --taps $(MARGIN_TAPS) \
	    --jobs $(MARGIN_JOBS)

# the lane at tt and ss at the margin loss of make margin and one step above, through
# benches/margin.toml, MARGIN_JOBS signoff runs at a time on two cores each
margin-lane: kit build/.setup summer
	$(PYTHON) benches/margin.py lane --jobs $(MARGIN_JOBS)

# doc/img/margin.png and the datasheet's margin table from the recorded results
margin-report: build/.setup
	$(PYTHON) benches/margin_report.py plot --out doc/img/margin.png
	$(PYTHON) benches/margin_report.py table

# ---- logic bench around the model, reset test
logic: build/.setup
	signoff sim signoff/lane.toml logic

# ---- stock OpenROAD flow on the logic, routed and timed, into build/flow
flow:
	$(PYTHON) flow/run_flow.py --out build/flow

# ---- sign-off, every configuration
signoff: kit build/.setup summer
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
