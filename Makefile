# lahar: 16 Gb/s NRZ receiver slice on ASAP7.
#   make help      this list
#   make lane      the whole transistor lane at typical, printing its figures (signoff's lane bench)
#   make test      the listed cells hold only transistors, resistors (none above 200 kohm) and
#                  capacitors, and the measurements' own tests pass; then the project's sign-off:
#                  every bench at every corner, then the verdict
#   make bench BENCH=pi CORNER=slow_hot   one sign-off bench at one corner, under build/bench
#   make channel   the channel bench: the 15 dB channel and the 10 and 20 dB channels of the family
#   make channel-spice   the three channels' SPICE forms from the model, benches/channel*.sp
#   make lane-dev CORNER=typical BEHAV="sampler align"   a working run with named behavioural blocks
#   make plots     the three channels' loss plot, and the eye and training plots of the sign-off run's lane
#                  folder (LANE_RUN, one corner), under doc/plots; PULLIN_RUN=build/lane-pullin adds
#                  the pull-in run's code to the training plot
#   make lane-pullin   the transistor lane at typical started 4 codes early of the logic's code, 480 bits,
#                  under build/lane-pullin: where the loop takes the code and how many updates it needs
#   make lane-long CORNER=slow_hot   the transistor lane for 800 bits from the logic's code on the model,
#                  under build/lane-long: where its loop turns and holds, and its errors
#   make jtol      the jitter tolerance at CORNER from 1 to 100 MHz on the model with the logic in the
#                  loop, under build/jtol, and its plot doc/plots/jtol_CORNER.png
#   make flow      the sign-off's flow bench alone: the logic through the whole ASAP7 flow to the routed
#                  layout, timed on its extracted parasitics, with the router's DRC count, under build/flow
#                  (about 30 CPU minutes on 2 threads)
#   make yardstick   the typical CTLE pulse deck alone five times, one after another, and the least
#                  of their CPU seconds: the CI budget's yardstick (CI runs it before make test)
#   make ctle-pulses   transistor pulse decks at CTLE codes 0, 6 and 15 on the 10, 15 and 20 dB channels at
#                  typical and slow_hot against the model's AC-based pulse, and the model's ranking of
#                  the 16 codes against the decks' at typical, under build/ctle-pulses (JOBS decks at
#                  once, 3 unless given)
#   make -j6 sampler-seeds   the sampler bench with all 16 named seeds at every corner and with doubled
#                  wire loads at the slow corners (sign-off runs the first 2), under build/sampler-seeds
PYTHON ?= python3
CONFIG := signoff/lahar.toml
CORNER ?= typical
BEHAV ?=
RUN ?= build/lane-dev/$(CORNER)
LANE_RUN ?= build/signoff/lahar/spec/lane/$(CORNER)
# benches at once: eight whole-lane decks side by side slow each other down, so each costs about twice
# the CPU that it costs alone
JOBS ?= $(shell n=$$(nproc); [ $$n -gt 4 ] && n=4; echo $$n)

JTOL_HZ := 1e6,2e6,5e6,10e6,20e6,50e6,100e6
SEED_RUNS := typical slow_hot slow_cold fast_cold slow_hot_wire2x slow_cold_wire2x

BENCH ?= lane

.PHONY: help setup yardstick ctle-pulses lane test bench channel channel-spice lane-dev lane-pullin lane-long plots jtol flow sampler-seeds

help:
	@sed -n '2,/^PYTHON/{/^#/s/^# \{0,1\}//p}' Makefile

# the Python packages that the benches and the model import, from the registry
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@$(PYTHON) tools/check_tools.py

# One run of the deck moves by up to 30 % on an idle machine, so the least of five lone runs is taken.
yardstick: setup
	@rm -rf build/yardstick build/yardstick.log
	@mkdir -p build
	@for n in 1 2 3 4 5; do \
		$(PYTHON) benches/model_runs.py --corner typical --dir build/yardstick/$$n --pulse-only \
			>> build/yardstick.log || exit 1; \
	done
	@test "$$(grep -c '^pulse_deck_cpu_s = ' build/yardstick.log)" -eq 5 || \
		{ echo "yardstick: five runs did not each print their CPU"; exit 1; }
	@sed -n 's/^pulse_deck_cpu_s = //p' build/yardstick.log | sort -g | head -n 1 | \
		sed 's/^/least_pulse_deck_cpu_s = /' >> build/yardstick.log
	@cat build/yardstick.log

ctle-pulses: setup
	$(PYTHON) benches/ctle_pulses.py --dir build/ctle-pulses \
		--jobs $(if $(filter command line environment,$(origin JOBS)),$(JOBS),3)

lane: setup
	signoff sim $(CONFIG) lane --corner typical

bench: setup
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --out build/bench

channel: setup
	signoff sim $(CONFIG) channel

channel-spice: setup
	$(PYTHON) model/channel.py --spice benches/channel.sp
	$(PYTHON) model/channel.py --channel 10 --spice benches/channel_10db.sp
	$(PYTHON) model/channel.py --channel 20 --spice benches/channel_20db.sp

test: setup
	$(PYTHON) tools/check_cells.py
	$(PYTHON) -m unittest discover -s tests -p "test_*.py"
	signoff run -j $(JOBS) $(CONFIG)

lane-dev: setup
	$(PYTHON) benches/lane.py --corner $(CORNER) --dir $(RUN) $(if $(BEHAV),--behav $(BEHAV))

lane-pullin: setup
	@mkdir -p build
	$(PYTHON) benches/lane.py --corner typical --start-offset -4 --bits 480 --dir build/lane-pullin \
		> build/lane-pullin.log
	@grep -E "pull-in|code |updates|errors =|trained" build/lane-pullin.log

lane-long: setup
	@mkdir -p build/lane-long
	$(PYTHON) benches/lane.py --corner $(CORNER) --bits 800 --dir build/lane-long/$(CORNER) \
		> build/lane-long/$(CORNER).log
	@grep -E "^# lane: code|turns|errors =|bits_checked|crossing|code_|trained" build/lane-long/$(CORNER).log

plots:
	$(PYTHON) model/channel.py --plot doc/plots/channel_loss.png
	$(PYTHON) tools/lane_plots.py $(LANE_RUN) doc/plots/lane_eye_$(CORNER).png doc/plots/lane_training_$(CORNER).png \
		$(if $(PULLIN_RUN),--pullin $(PULLIN_RUN))

jtol: setup
	@mkdir -p build/jtol
	$(PYTHON) benches/lane.py --corner $(CORNER) --dir build/jtol/$(CORNER) --jtol-hz $(JTOL_HZ) \
		> build/jtol/$(CORNER).log
	@grep "jitter tolerance at\|jtol_uipp" build/jtol/$(CORNER).log | cut -c1-160
	$(PYTHON) tools/jtol_plot.py build/jtol/$(CORNER) doc/plots/jtol_$(CORNER).png \
		"make jtol on $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . || echo ', modified')"

flow: setup
	@mkdir -p build
	$(PYTHON) benches/flow.py --dir build/flow > build/flow.log
	@grep -v "^#.*unconstrained" build/flow.log

sampler-seeds: $(SEED_RUNS:%=sampler-seeds-%)

sampler-seeds-%: setup
	@mkdir -p build/sampler-seeds
	$(PYTHON) benches/sampler.py --corner $(firstword $(subst _wire2x, ,$*)) \
		$(if $(findstring _wire2x,$*),--cwire 3e-16) --dir build/sampler-seeds/$* > build/sampler-seeds/$*.log
