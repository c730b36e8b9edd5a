PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

CELLS := clkgen bias ota1 ota2 sc1 sc2 comp dacsel outbuf
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlist/%.spice)
VIN ?= 0.05

.PHONY: all netlist lvs-netlist layout extracted png test unit signoff run time-run crossings comp-in-place offset-split decim-lint decim-tb decim-flow model \
	model-records model-plots figures corner-records clean

all: netlist

netlist: $(NETLISTS)

# the netlists that LVS reads: no wire loads, since the drawn cell carries its own
LVS_NETLISTS := build/lvs/sc1.spice build/lvs/ota1.spice build/lvs/integ1.spice
LVS_NETLISTS += build/lvs/sc2.spice build/lvs/ota2.spice build/lvs/integ2.spice build/lvs/bias.spice
LVS_NETLISTS += build/lvs/comp.spice build/lvs/outbuf.spice build/lvs/dacsel.spice build/lvs/clkgen.spice
lvs-netlist: $(LVS_NETLISTS)

# xschem needs its own folder under HOME, and undo in memory when several start at once
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(@D)) -N $(@F) $<
	@test -s $@

build/lvs/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set lvs_ignore 1' -o $(abspath $(@D)) -N $(@F) $<
	@test -s $@

build/lvs/integ1.spice: spice/integ1.spice
	@mkdir -p $(@D)
	grep -v '^xw_' $< > $@

build/lvs/integ2.spice: spice/integ2.spice
	@mkdir -p $(@D)
	grep -v '^xw_' $< > $@

MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := $(filter-out draw,$(basename $(notdir $(wildcard layout/*.tcl))))
layout: $(DRAWN:%=build/layout/%.gds) lvs-netlist

# magic reads any stale .mag of a generated device from its folder, so each cell is drawn in an empty
# folder of its own
build/layout/%.gds: layout/%.tcl layout/draw.tcl
	rm -rf build/layout/$* && mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) > magic.log 2>&1 < /dev/null
	cp build/layout/$*/$*.gds $@

# Magic extracts every finger as a device of its own, which doubles the time of a whole-modulator
# run, so the simulated netlists have each set of parallel fingers merged back into one device
SMALL_CELLS := bias clkgen comp dacsel outbuf
MERGED := integ1 ota1 sc1 integ2 ota2 sc2 $(SMALL_CELLS)
EXTRACTED := $(MERGED:%=build/extracted/%_merged.spice)
extracted: $(EXTRACTED)

build/extracted/integ1.spice build/extracted/ota1.spice build/extracted/sc1.spice &: build/layout/integ1.gds $(LVS_NETLISTS)
	signoff extract signoff/modulator.toml integ1 ota1 sc1 -D integ1_netlist= -D ota1_netlist= -D sc1_netlist=

build/extracted/integ2.spice build/extracted/ota2.spice build/extracted/sc2.spice &: build/layout/integ2.gds $(LVS_NETLISTS)
	signoff extract signoff/modulator.toml integ2 ota2 sc2 -D integ2_netlist= -D ota2_netlist= -D sc2_netlist=

build/extracted/%.spice: build/layout/%.gds $(LVS_NETLISTS)
	signoff extract signoff/modulator.toml $* -D $*_netlist=

.SECONDARY: $(SMALL_CELLS:%=build/extracted/%.spice)

build/extracted/%_merged.spice: build/extracted/%.spice scripts/merge_fingers.py
	python3 scripts/merge_fingers.py $< $@

png: doc/integ1_layout.png doc/integ2_layout.png doc/cells_layout.png

doc/integ%_layout.png: build/layout/integ%.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $@ $<

doc/cells_layout.png: $(SMALL_CELLS:%=build/layout/%.gds) scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $@ $(SMALL_CELLS:%=build/layout/%.gds)

unit:
	python3 -m unittest discover -s tests -t . -v

signoff: netlist layout extracted
	@echo "open items (signoff/pending):"; cat signoff/pending
	@mkdir -p build/logs; pids=""; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  name=$$(basename $$config .toml); \
	  signoff run $$config > build/logs/$$name.log 2>&1 & pids="$$pids $$!:$$name"; \
	done; \
	status=0; \
	for entry in $$pids; do \
	  wait $${entry%%:*} || status=1; \
	  echo "== signoff run signoff/$${entry#*:}.toml"; cat build/logs/$${entry#*:}.log; \
	done; \
	exit $$status

test: unit signoff

# whole modulator at typical on one DC input, with the model on the same input. signoff exits with an
# error when a row of the run is missed, after printing the figures, and make ignores it here.
run: netlist layout extracted
	-signoff sim signoff/modulator.toml modulator_dc --corner tt --at vin=$(VIN)

# 16 cycles of the whole modulator, timed, for the estimate of CI time
CORNER ?= tt
time-run: netlist layout extracted
	signoff sim offline/timing.toml time_run --corner $(CORNER) --at vin=$(VIN) --out build/time-run/$(CORNER)

# each block's shortest bench at the corners that cross the specification's ranges, outside CI.
# comp_offset runs once without mismatch. JOBS simulations at a time.
JOBS ?= 2
CROSSING_CORNERS := ff_hot,ss_hot_bcs,ff_cold_wcs
CROSSING_BENCHES := clkgen_timing sc1_ron ota1_ac ota1_loop ota2_loop integ1_step comp_offset startup
crossings: netlist layout extracted
	signoff sim offline/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 -j $(JOBS) \
	  --out build/crossings

# comparator offset and kickback on integrator 2 at typical, outside CI: one run without mismatch
# and five fixed-seed mismatch samples
comp-in-place: netlist layout extracted
	signoff sim offline/comp_in_place.toml comp_in_place --corner tt --samples 5 -j $(JOBS) --out build/comp_in_place

# ota1's offset split by device group at one corner, outside CI: every sample run again with the kit's
# mismatch kept on one group of ota1 alone, from a sample folder of the bench itself
offset-split: netlist layout extracted
	rm -rf build/offset_split
	signoff sim signoff/modulator.toml ota1_offset --corner $(CORNER) --samples 2 --out build/offset_split/seed
	python3 scripts/offset_split.py build/offset_split/seed/spec/ota1_offset/$(CORNER)_sample_1 --samples 300 \
	  --jobs $(JOBS) --work build/offset_split/runs

# decimator: lint alone, the testbench with its lint, and the stock flow, each in its own folder
decim-lint:
	verilator --lint-only -Wall rtl/sinc3_decimator.sv

decim-tb:
	rm -rf build/decim_tb && mkdir -p build/decim_tb
	SIGNOFF_DIR=build/decim_tb python3 scripts/decim_tb.py

decim-flow:
	rm -rf build/decim_flow && mkdir -p build/decim_flow
	SIGNOFF_DIR=build/decim_flow python3 scripts/decim_flow.py

# real-number model: the -6 dBFS 1 kHz tone, clean and with 1 mV at fs/2 on the reference
PARAMS ?= model/params/ideal.params
model:
	python3 scripts/model_records.py tone $(PARAMS) --work build/model/tone

# records too long for transistors, written to doc/records
PARAMS_TT ?= model/params/ideal.params
PARAMS_WORST ?= model/params/estimate.params
model-records:
	python3 scripts/model_records.py records PARAMS_TT=$(PARAMS_TT) PARAMS_WORST=$(PARAMS_WORST) \
	  --out doc/records --work build/model/records

# datasheet figures from the records and a -6 dBFS run on PARAMS
model-plots:
	python3 scripts/plot_model.py --params $(PARAMS) --records doc/records --out doc --work build/model/plots

# datasheet tables and plots from one whole sign-off run (make test, or the build folder of a clean
# clone's .ci/run): RUN is its build folder, RUN_NAME names it in the generated files, and the
# long records take model_sndr's parameters at tt and at WORST
RUN ?= build
RUN_NAME ?= $(error RUN_NAME names the run, for example RUN_NAME="the clean-clone CI run of commit 1234567")
WORST ?= ss_hot
CORNERS := tt ss_hot ss_cold ff_cold
CONFIGS := modulator integ1 integ2 comp
VALUES = $(CONFIGS:%=$(RUN)/signoff/%/spec/values.csv)
figures:
	python3 scripts/figures_table.py --run "$(RUN_NAME)" --values $(VALUES) \
	  --rows $(CONFIGS:%=signoff/%.limits.toml) $(CONFIGS:%=signoff/%.toml) --rst doc/figures.rst
	python3 scripts/figures_table.py --run "$(RUN_NAME)" --values $(VALUES) \
	  --rows $(CONFIGS:%=signoff/%.limits.toml) --readme README.md
	cd scripts && python3 params_table.py --run "$(RUN_NAME)" --out ../doc/model_params.rst \
	  $(foreach corner,$(CORNERS),$(corner)=$(abspath $(RUN))/signoff/modulator/spec/model_sndr/$(corner)/model.params)
	cd scripts && python3 plot_dc_error.py $(abspath $(RUN))/signoff/modulator/spec/values.csv ../doc/dc_error.png \
	  --run "$(RUN_NAME)"

corner-records:
	mkdir -p build/model/params
	cp $(RUN)/signoff/modulator/spec/model_sndr/tt/model.params build/model/params/tt.params
	cp $(RUN)/signoff/modulator/spec/model_sndr/$(WORST)/model.params build/model/params/$(WORST).params
	$(MAKE) model-records PARAMS_TT=build/model/params/tt.params PARAMS_WORST=build/model/params/$(WORST).params
	$(MAKE) model-plots PARAMS=build/model/params/$(WORST).params

clean:
	rm -rf build
