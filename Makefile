# Azumo: build what the benches need, test, and sign off.
#
#   make        gm/ID tables (build/gmid), the calibration logic's Verilator library for
#               d_cosim (build/vl/azumo_cal_cosim.so), the drawn core (build/layout) and its
#               extracted netlist with the fingers folded (build/layout/azumo_amp.ext.spice)
#   make test   pytest, then `signoff run` on each configuration in signoff/, then the pending list
#   make sim    the whole-circuit bench (loop) at tt, printing its figures
#   make plot   doc/azumo_amp_layout.png from the drawn core
#   make cross  the trip's crossing (scripts/cross.py) and the trip on the chain's own limited
#               wave (bench/triplim.spice) on transistor legs of the extracted chain at the three
#               corners, not run by CI (CI takes both from bench cal)
#   make crossings   each block's shortest bench at the crossings between the sign-off corners
#               (crossings/azumo_crossings.toml, not run by CI); CROSSING_BENCHES adds benches
#   make calrun the whole circuit calibrating on transistors at tt, short periods (not in CI)

NGSPICE    ?= ngspice
VLNGGEN    ?= $(dir $(shell command -v $(NGSPICE)))../share/ngspice/scripts/vlnggen
PYTHON     ?= python3
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL        := rtl/azumo_cal.sv rtl/azumo_cal_cosim.v
STAGES     := azumo_amp azumo_tia azumo_mid azumo_out

CROSSING_BENCHES ?= biasflat tzchain stab trip det cmp cmpoff sq cin
CROSSING_CORNERS ?= slow_cold,fast_hot_low,ss_passives_best,ff_passives_worst

# Blanking and step period of the calibration run, in clk_cal cycles (doc/calrun.md)
CALRUN_BLANK  := 32
CALRUN_PERIOD := 32

.PHONY: all gmid vl vl_calrun layout extracted plot test sim cross crossings calrun clean

all: gmid vl layout extracted

gmid: build/gmid/nmos_tt.csv

build/gmid/nmos_tt.csv: scripts/gmid.py
	$(PYTHON) scripts/gmid.py build --out build/gmid

vl: build/vl/azumo_cal_cosim.so

# vlnggen runs Verilator and g++ in the current folder; it is given a copy of the sources.
build/vl/azumo_cal_cosim.so: $(RTL) Makefile
	rm -rf build/vl && mkdir -p build/vl
	cp $(RTL) build/vl/
	cd build/vl && $(NGSPICE) -b $(abspath $(VLNGGEN)) -- --top-module azumo_cal_cosim \
	    --x-initial-edge \
	    azumo_cal.sv azumo_cal_cosim.v > vlnggen.log 2>&1 || (tail -30 vlnggen.log; exit 1)
	test -f $@

vl_calrun: build/vl_calrun/azumo_cal_cosim.so

build/vl_calrun/azumo_cal_cosim.so: $(RTL) Makefile
	rm -rf build/vl_calrun && mkdir -p build/vl_calrun
	cp $(RTL) build/vl_calrun/
	cd build/vl_calrun && $(NGSPICE) -b $(abspath $(VLNGGEN)) -- --top-module azumo_cal_cosim \
	    --x-initial-edge -GBLANK=$(CALRUN_BLANK) -GPERIOD=$(CALRUN_PERIOD) \
	    azumo_cal.sv azumo_cal_cosim.v > vlnggen.log 2>&1 || (tail -30 vlnggen.log; exit 1)
	test -f $@

layout: build/layout/azumo_amp.gds

# LVS refuses the estimated wire loads (cparasitic) of the schematics, which the layout
# replaces, so the drawn view is checked against a copy of the cells without them.
build/layout/azumo_amp.gds: layout/azumo_amp.py $(STAGES:%=cells/%.spice)
	mkdir -p build/layout/schematic
	for cell in $(STAGES); do \
	    sed '/cparasitic/d' cells/$$cell.spice > build/layout/schematic/$$cell.spice; \
	done
	$(PYTHON) layout/azumo_amp.py build/layout

extracted: build/layout/azumo_amp.ext.spice

# Magic writes each finger as a device of its own; folded back into multi-finger devices, as
# the schematic has them, the chain simulates about four times fewer MOS models.
build/layout/azumo_amp.ext.spice: build/layout/azumo_amp.gds scripts/merge_fingers.py
	signoff extract signoff/azumo_amp.toml azumo_amp
	$(PYTHON) scripts/merge_fingers.py build/extracted/azumo_amp.spice $@

plot: build/layout/azumo_amp.gds
	$(PYTHON) layout/plot.py build/layout/azumo_amp.gds doc/azumo_amp_layout.png

test: all
	$(PYTHON) -m pytest -q tests
	status=0; for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; \
	echo "---- signoff/pending ----"; cat signoff/pending; exit $$status

sim: all
	signoff sim signoff/azumo.toml loop --corner tt

cross: all
	signoff sim crossings/azumo_crossings.toml cross triplim --corner tt,slow_cold,fast_hot -j 2

# Mismatch samples are left out (--samples 0); at most two simulations run at once.
crossings: all
	signoff sim crossings/azumo_crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
	    --samples 0 -j 2

calrun: vl_calrun extracted
	signoff sim calrun/azumo_calrun.toml calrun calmodel --corner tt --samples 0

clean:
	rm -rf build
