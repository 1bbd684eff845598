# ----------------------------------------------------------------------------
# Makefile  --  set-up, channel, tests, lane and sign-off
# ----------------------------------------------------------------------------
PYTHON  ?= python3
CORNER  ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup channel plots test lane blocks deser logic signoff clean

# ---- set-up
setup: build/.setup

build/.setup: requirements.txt
	$(PYTHON) -m pip install -q -r requirements.txt
	mkdir -p build && touch $@

# ---- generated channel (Touchstone, SPICE fit, loss plot)
channel: build/.setup
	$(PYTHON) channel/make_channel.py
	$(PYTHON) channel/fit_channel.py
	$(PYTHON) channel/pulse_check.py

plots: build/.setup
	$(PYTHON) channel/plot_loss.py

# ---- tests of the project's own scripts
test: build/.setup
	$(PYTHON) -m pytest -q tests

# ---- main job: the transistor lane at one corner
lane: build/.setup
	signoff sim signoff/lane.toml lane --corner $(CORNER)

deser: build/.setup
	$(PYTHON) benches/run_deck.py benches/deser_tb.sp --corner $(CORNER)
	$(PYTHON) benches/deser_check.py build/dev/deser_tb-$(CORNER)/deser_tb.dat

blocks: build/.setup
	signoff sim signoff/lane.toml blocks --corner $(CORNER)

# ---- logic bench around the model, reset test
logic: build/.setup
	signoff sim signoff/lane.toml logic

# ---- sign-off, every configuration
signoff: build/.setup
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
