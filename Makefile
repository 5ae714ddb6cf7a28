# redbiquad
CORNER ?= tt
VDD ?= 1.8
TEMP ?= 27
PYTHON ?= python3
STRICT ?=

COSIM := build/rb_cal_cosim.so
RTL := rtl/rb_cal_cosim.v rtl/rb_cal.sv
LAYOUT := build/layout/rb_opamp.gds
FOLDED := build/layout/rb_opamp_folded.spice
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all build sim sizing layout layout-gds layout-png crossings test pytest signoff clean

all: build

build: $(COSIM) layout

# vlnggen names the library after the first .v argument, so the wrapper goes first.
$(COSIM): $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen $(addprefix ../../,$(RTL))
	cp build/cosim/rb_cal_cosim.so $@

sim: $(COSIM)
	$(PYTHON) scripts/sim.py --corner $(CORNER) --vdd $(VDD) --temp $(TEMP) $(if $(STRICT),--strict)

# Magic can end a failed script without an error code, so the target insists on a fresh GDS.
layout-gds:
	rm -f $(LAYOUT) && mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/rb_opamp.tcl </dev/null
	test -s $(LAYOUT)

# The filter benches simulate the extraction with identical parallel units folded into kit devices with m and
# mult, which takes a third of the run time of one netlist line a drawn device.
layout: layout-gds
	signoff extract signoff/rb_opamp.toml rb_opamp
	$(PYTHON) scripts/fold_extracted.py build/extracted/rb_opamp.spice $(FOLDED)

# The layout plot in doc/ is generated here and committed.
layout-png: layout-gds
	$(PYTHON) scripts/layout_png.py $(LAYOUT) doc/rb_opamp_layout.png --width 700 --height 700

# Each block's shortest bench at the crossings of the supply, temperature, process and passive ranges
CROSSINGS := ss_cold_1v98,ss_hot,ff_hot_1v62,ff_cold,ss_cold_low_rc,ff_hot_high_rc,sf_cold,fs_cold,sf_hot,fs_hot
crossings: build
	signoff sim benches/crossings.toml opamp_ac dac tgate phases latch trim --corner $(CROSSINGS) \
		--samples 0 -j 8 --out build/crossings

sizing:
	$(PYTHON) scripts/sizing.py --corner $(CORNER) --vdd $(VDD) --temp $(TEMP)

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Both configurations run even when the first fails, and the target fails if either does.
signoff: build
	status=0; \
	signoff run signoff/rb_opamp.toml || status=1; \
	signoff run signoff/redbiquad.toml || status=1; \
	exit $$status

clean:
	rm -rf build
