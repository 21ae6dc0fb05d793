CORNER ?= tt
# every block with a script in layout/ is drawn, extracted and simulated from its extraction
DRAWN = $(sort $(basename $(notdir $(filter-out layout/draw.tcl,$(wildcard layout/*.tcl)))))
EXTRACTED = $(DRAWN:%=build/extracted/%_merged.spice)
CLOCK_PINS = build/rtl/clock_pins.txt

.PHONY: all model rtl test channel-check lane step phase outstage return-loss flow signoff dcc-sweep dccsweep dcc-sweep-binned tables tables-hot crossed duty plots bathtub gds layout layout-png clean

all: model layout $(CLOCK_PINS)

model:
	$(MAKE) -C model

# lint, synthesis, Icarus reset test and smoke test of the logic
rtl:
	$(MAKE) -C rtl

test: model
	$(MAKE) -C model test
	$(MAKE) -C rtl
	python3 benches/channel_check.py

channel-check:
	python3 benches/channel_check.py

# every target that simulates needs the extractions, so a fresh clone draws the blocks first
# the logic's clock pins on wclk and clk200, which the slice decks load the divider with
$(CLOCK_PINS): rtl/*.sv benches/clock_pins.py
	$(MAKE) -C rtl synth

$(EXTRACTED) &: layout/*.tcl layout/merge_fingers.py spice/*.sp
	$(MAKE) layout

lane: model $(EXTRACTED) $(CLOCK_PINS)
	signoff sim signoff/lane.toml lane --corner $(CORNER)

# the lane with one dcc step and one trim step while data flows, then both across their carry, outside CI
step: model $(EXTRACTED) $(CLOCK_PINS)
	signoff sim tests/cases/step.toml step --corner $(CORNER)

# the lane at tap 8 on a channel 30 % shorter than the bench's, for the clock phase check, outside CI
phase: model $(EXTRACTED) $(CLOCK_PINS)
	signoff sim tests/cases/phase.toml phase --corner $(CORNER)

outstage: model $(EXTRACTED)
	signoff sim signoff/lane.toml outstage --corner $(CORNER)

# outstage at tt, ss and ff one corner at a time, and their SDD11 curves in doc/return_loss.png
# a missed row still leaves a curve to plot, so only a missing curve stops the target
RETURN_LOSS_RUN = build/signoff/return_loss
return-loss: model $(EXTRACTED)
	label="signoff sim of outstage at tt, ss and ff, commit $$(git describe --always --dirty)"; \
	for corner in tt ss ff; do \
	  signoff sim --samples 0 --out $(RETURN_LOSS_RUN).$$corner signoff/lane.toml outstage --corner $$corner; \
	  test -s $(RETURN_LOSS_RUN).$$corner/spec/outstage/$$corner/return_loss.txt || exit 1; \
	done; \
	python3 benches/return_loss_plot.py doc/return_loss.png --label "$$label" \
	  $(foreach corner,tt ss ff,$(corner)=$(RETURN_LOSS_RUN).$(corner)/spec/outstage/$(corner)/return_loss.txt)

# the logic through the stock OpenROAD flow, with its slack, router violations and power
flow:
	bash benches/flow.sh

# half the cores and at least two, as in .ci/run: eight decks side by side cost half again in CPU
SIGNOFF_JOBS ?= $(shell n=$$(( $$(nproc) / 2 )); [ $$n -ge 2 ] || n=2; echo $$n)

signoff: model $(EXTRACTED) $(CLOCK_PINS)
	signoff run -j $(SIGNOFF_JOBS) signoff/lane.toml

dcc-sweep: $(EXTRACTED)
	bash benches/dcc_sweep.sh $(CORNER)

# the same sweep as the sign-off bench, with the slow and cold sweep at ss
dccsweep: $(EXTRACTED)
	signoff sim signoff/lane.toml dccsweep --corner $(CORNER)

# the sweep slow and cold on the kit's binned models with clk_p high 40 to 55 %, outside CI, written up in doc/binned_models.md
dcc-sweep-binned: $(EXTRACTED)
	python3 benches/binned_models.py

# block-run tables at tt that the logic bench reads, committed in tests/cases/tt
tables: model $(EXTRACTED) $(CLOCK_PINS)
	signoff sim tests/cases/tables.toml tables --corner tt

# the same at tt moved to 110 C, without the pulse responses, committed in tests/cases/tt_hot
tables-hot: model $(EXTRACTED) $(CLOCK_PINS)
	signoff sim tests/cases/tables.toml tables_hot --corner tt

# shortest bench of each block at the crossed corners, outside CI, written up in doc/crossed_corners.md
crossed: model $(EXTRACTED) $(CLOCK_PINS)
	python3 benches/crossed.py

# trained at tt, ss and ff and the dcc sweep at five conditions with clk_p high 40 to 55 %, outside CI, written up in doc/duty_range.md
duty: model $(EXTRACTED) $(CLOCK_PINS)
	python3 benches/duty_range.py

# training trace from the last trained run at tt
plots:
	python3 benches/trace_plot.py build/signoff/lane.sim.trained/spec/trained/tt/trace.txt doc/training_tt.png

# bathtub of the model's error-rate estimate at tt, tap 13, on the committed tables
bathtub:
	$(MAKE) -C model link
	python3 benches/bathtub_plot.py

# drawn blocks from the kit's magic device generators, into build/layout
gds:
	mkdir -p build/layout
	for cell in $(DRAWN); do \
	  rm -f build/layout/$$cell.gds; \
	  magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/$$cell.tcl < /dev/null > build/layout/$$cell.log 2>&1 || exit 1; \
	  test -s build/layout/$$cell.gds || { tail -20 build/layout/$$cell.log; exit 1; }; \
	done

# their extractions, matched against the schematics, with the fingers of each transistor merged for the lane's benches
layout: gds
	for cell in $(DRAWN); do \
	  signoff extract signoff/$$cell.toml $$cell || exit 1; \
	  python3 layout/merge_fingers.py build/extracted/$$cell.spice spice/$$cell.sp build/extracted/$${cell}_merged.spice || exit 1; \
	done

layout-png: layout
	for cell in $(DRAWN); do $(PYTHON_EXE) layout/plot.py build/layout/$$cell.gds doc/$${cell}_layout.png || exit 1; done

clean:
	rm -rf build
