PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

CELLS := clkgen bias ota1 ota2 sc1 sc2 comp dacsel outbuf
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlist/%.spice)
VIN ?= 0.05

.PHONY: all netlist test unit signoff run time-run crossings comp-in-place clean

all: netlist

netlist: $(NETLISTS)

# xschem needs its own folder under HOME, and undo in memory when several start at once
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(@D)) -N $(@F) $<
	@test -s $@

unit:
	python3 -m unittest discover -s tests -t . -v

signoff: netlist
	@echo "open items (signoff/pending):"; cat signoff/pending
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config; \
	done

test: unit signoff

# whole modulator at typical on one DC input. The row model_agree of the same bench has no model
# yet, so signoff exits with an error after printing the figures, and make ignores it here.
run: netlist
	-signoff sim signoff/modulator.toml modulator_dc --corner tt --at vin=$(VIN)

# 16 cycles of the whole modulator, timed, for the estimate of CI time. signoff reports the rows of
# modulator_dc as not measured on so short a run, so its exit status is ignored here.
CORNER ?= tt
time-run: netlist
	-MODULATOR_DC_CYCLES=16 signoff sim signoff/modulator.toml modulator_dc --corner $(CORNER) --at vin=$(VIN) \
	  --out build/time-run/$(CORNER)

# each block's shortest bench at the corners that cross the specification's ranges, outside CI.
# comp_offset runs once without mismatch. Two simulations at a time.
CROSSING_CORNERS := ff_hot,ss_hot_bcs,ff_cold_wcs
CROSSING_BENCHES := clkgen_timing sc1_ron ota1_ac ota1_loop ota2_loop integ1_step comp_offset startup
crossings: netlist
	signoff sim offline/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 -j 2 \
	  --out build/crossings

# comparator offset and kickback on integrator 2 at typical, outside CI: one run without mismatch
# and five fixed-seed mismatch samples
comp-in-place: netlist
	signoff sim offline/comp_in_place.toml comp_in_place --corner tt --samples 5 -j 2 --out build/comp_in_place

clean:
	rm -rf build
