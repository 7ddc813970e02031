PYTHON ?= python3
CONFIG := signoff/opaleap.toml
CORNER ?= tt
BENCH ?= response

.PHONY: run sim test unit rules signoff caps clean drift trim-check crossings layout extract layout-png records datasheet linearity logic flow mode-spice

# response bench at the typical corner on the extracted int1, which make extract writes first;
# the bench's steps are shown from its log while it runs, and its figures at the end
RUN := build/run/response_tt
run: extract
	rm -rf $(RUN)
	@signoff sim $(CONFIG) response --corner tt --out $(RUN) & sim=$$!; \
	tail -F -s 2 --pid=$$sim $(RUN)/spec/response/tt/command.log 2>/dev/null | grep --line-buffered '^response: '; \
	wait $$sim

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: extract unit rules signoff

unit:
	$(PYTHON) -m pytest -q tests

# LU.b and wide-metal spacing measured on the drawn int1, which make layout writes
rules:
	@test -f build/layout/int1.gds || { echo "build/layout/int1.gds is missing, make layout draws it" >&2; exit 1; }
	$(PYTHON) -m layout.rules build/layout/int1.gds --cell int1

# every configuration in signoff/, the drawn int1 first
signoff:
	signoff run signoff/int1.toml
	signoff run $(CONFIG)

# drawn int1, and the ota netlist that its LVS compares, which has no wire loads once drawn
layout:
	$(PYTHON) layout/int1.py --out build/layout/int1.gds
	grep -v ' cparasitic ' ip/ota.spice > build/layout/ota_drawn.spice

# Magic's extraction of the drawn int1, with its parallel fingers and capacitor units merged
# for simulation; every wiring capacitor is kept
extract: layout
	signoff extract signoff/int1.toml int1 -D simulated=
	$(PYTHON) -m layout.reduce build/extracted/int1.spice build/layout/int1_sim.spice

layout-png: layout
	$(PYTHON) layout/png.py build/layout/int1.gds doc/int1_layout.png --width 400

# capacitor table of the ladder, from the z-domain synthesis
caps:
	$(PYTHON) ip/ladder_caps.py

clean:
	rm -rf build spec

# drift transients of the stretch row, 20 samples, outside CI
drift:
	signoff sim $(CONFIG) trim -D drift=yes --out build/signoff/drift

# each block's shortest bench, and the whole filter once, at the crossings of the ranges;
# outside CI, run with make -j3 crossings
CROSSINGS := ff_hot_low_bcs ss_cold_high_wcs tt_wcs ff_hot_low_wcs ss_cold_low_bcs ss_hot_low_wcs
CROSSING_BENCHES := switch clkgen ota trimdac startup response distortion response_1m distortion_1m
CROSSING_RUNS := $(foreach corner,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),build/crossings/$(corner)/$(bench).log))

# the design notes include the table that crossings/table.py writes from the runs' logs
crossings: $(CROSSING_RUNS)
	@grep -h '^row ' $(CROSSING_RUNS) | sort | uniq > build/crossings/rows.txt
	@cat build/crossings/rows.txt
	$(PYTHON) crossings/table.py build/crossings --corners $(CROSSINGS) --benches $(CROSSING_BENCHES) \
		--out doc/crossings_table.rst

# a run that fails keeps its log, so its miss is recorded too
build/crossings/%.log: | build/crossings/revision.txt
	@mkdir -p $(dir $@)
	-signoff sim crossings/crossings.toml $(notdir $(basename $@)) --corner $(notdir $(patsubst %/,%,$(dir $@))) \
		--samples 0 --out $(basename $@) > $@ 2>&1

# the commit that the runs simulate, for the table
build/crossings/revision.txt:
	@mkdir -p $(dir $@)
	@changed=$$(git status --porcelain --untracked-files=no | awk '{print $$2}' | paste -sd ' ' -); \
	echo "commit $$(git rev-parse --short HEAD)$${changed:+, changed in the work tree: $$changed}" > $@

# the mode logic's testbench and reset test in Icarus, and the logic through the stock flow
logic:
	$(PYTHON) -m bench.logic

flow:
	bash flow/run.sh

# subcircuit of the synthesised mode logic in the kit's cells, from the flow's netlist
mode-spice: flow
	$(PYTHON) flow/spice.py build/flow/results/ihp-sg13g2/mode_ctrl/base/1_2_yosys.v --out ip/mode_ctrl.spice

# trim bench once with half the time step and a tenth of the tolerance
trim-check:
	signoff sim $(CONFIG) trim --samples 2 -D trim_step=5n -D trim_reltol=1e-4 --out build/signoff/trim_check

# model records too long for a testbench: response, gain spread over 300 capacitor samples and
# the trim transfer, from the netlist, corner and block runs of one response run at tt
RECORD_RUN ?= build/records/response_tt
records:
	signoff sim $(CONFIG) response --corner tt --out $(RECORD_RUN)
	for record in response spread trim; do \
		$(PYTHON) -m opaleap.model $$record --netlist $(RECORD_RUN)/spec/response/tt/cells.spice \
			--header $(RECORD_RUN)/spec/response/tt/header.spice \
			--parameters $(RECORD_RUN)/spec/response/tt/blocks.json --out build/records/$$record.csv || exit 1; \
	done

# response (about 5 minutes a corner), noise (about 1) and power (about 2) at the three
# corners, then the plots in doc/; the nine runs can go in parallel with make -j
DATASHEET_RUNS := $(foreach bench,response noise power,$(foreach corner,tt slow_cold fast_hot,build/datasheet/$(bench)_$(corner)))

DATASHEET_WIDE := $(foreach corner,tt slow_cold fast_hot,build/datasheet/response1m_$(corner))

datasheet: $(DATASHEET_RUNS) $(DATASHEET_WIDE)
	$(PYTHON) doc/plots.py build/datasheet

# the status of signoff sim is ignored so that a missed row still leaves
# its figures for the plots; every folder is emptied first, and doc/plots.py stops on a run
# that printed no figures
.PHONY: $(DATASHEET_RUNS)
$(DATASHEET_RUNS):
	rm -rf $@
	@mkdir -p build/datasheet
	-signoff sim $(CONFIG) $(firstword $(subst _, ,$(notdir $@))) \
		--corner $(patsubst $(firstword $(subst _, ,$(notdir $@)))_%,%,$(notdir $@)) --out $@ > $@.log 2>&1

# the 1 MHz mode's response bench, about 4 minutes a corner
.PHONY: $(DATASHEET_WIDE)
$(DATASHEET_WIDE):
	rm -rf $@
	@mkdir -p build/datasheet
	-signoff sim $(CONFIG) response_1m --corner $(patsubst response1m_%,%,$(notdir $@)) --out $@ > $@.log 2>&1

# HD3 at four tone amplitudes and the three corners, outside CI: twelve distortion runs of
# about 5 minutes, three at a time, then doc/linearity.txt and doc/linearity.png with the noise
# of the make datasheet runs. The larger tones miss the hd3 rows by design, so the status of
# signoff sim is ignored, and doc/linearity.py stops on a run that printed no figures
LINEARITY_RUN := build/linearity
LINEARITY_NOISE := $(filter build/datasheet/noise_%,$(DATASHEET_RUNS))

linearity: $(LINEARITY_NOISE)
	rm -rf $(LINEARITY_RUN)
	@mkdir -p build
	-signoff sim $(CONFIG) distortion --corner tt,slow_cold,fast_hot --at tone_vppd=0.2,0.4,0.8,1.2 \
		-j 3 --out $(LINEARITY_RUN) > $(LINEARITY_RUN).log 2>&1
	$(PYTHON) doc/linearity.py $(LINEARITY_RUN) --noise 'build/datasheet/noise_{corner}' --command 'make linearity'
