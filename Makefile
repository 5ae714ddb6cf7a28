# redbiquad
CORNER ?= tt
VDD ?= 1.8
TEMP ?= 27
RC ?=
SCHEMATIC ?=
SLEEP ?=
PYTHON ?= python3
STRICT ?=

COSIM := build/rb_cal_cosim.so
RTL := rtl/rb_cal_cosim.v rtl/rb_cal.sv
LAYOUT := build/layout/rb_opamp.gds
FOLDED := build/layout/rb_opamp_folded.spice
LVS_REPORT := build/signoff/rb_opamp.extract.rb_opamp/cells/rb_opamp/netgen.out
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KIT_FILES := $(MAGICRC) $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.tech $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.tcl

.PHONY: all build kit sim sizing model datasheet layout layout-gds layout-png crossings mismatch test pytest signoff clean

all: build

build: kit $(COSIM) layout

# Magic reports a wrong PDK_ROOT only as a Tcl error inside the layout script, so the kit's files are checked first.
kit:
	@test -n "$(PDK_ROOT)" || { echo "make: PDK_ROOT is not set. It must name the folder that holds sky130A." >&2; exit 1; }
	@for file in $(KIT_FILES); do \
		test -f $$file || { echo "make: PDK_ROOT=$(PDK_ROOT) holds no sky130A kit: $$file is missing" >&2; exit 1; }; \
	done

# vlnggen names the library after the first .v argument, so the wrapper goes first.
$(COSIM): $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen $(addprefix ../../,$(RTL))
	cp build/cosim/rb_cal_cosim.so $@

# The op-amps are the folded extraction of the drawn core, as in sign-off, unless SCHEMATIC is set.
sim: $(COSIM) $(if $(SCHEMATIC),,$(FOLDED))
	$(PYTHON) scripts/sim.py --corner $(CORNER) --rc "$(RC)" --vdd $(VDD) --temp $(TEMP) \
		$(if $(STRICT),--strict) $(if $(SCHEMATIC),--schematic) $(if $(SLEEP),--sleep)

# Magic can end a failed script without an error code, so the target insists on a fresh GDS.
layout-gds: kit
	rm -f $(LAYOUT) && mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/rb_opamp.tcl </dev/null
	test -s $(LAYOUT)

# The filter benches simulate the extraction with identical parallel units folded into kit devices with m and
# mult, which takes a third of the run time of one netlist line a drawn device. signoff extract stops on a mismatch
# and prints only the netlist it wrote on a match, so netgen's verdict is printed from its report.
layout: layout-gds
	signoff extract signoff/rb_opamp.toml rb_opamp
	$(PYTHON) scripts/lvs_result.py $(LVS_REPORT) --cell rb_opamp
	$(PYTHON) scripts/fold_extracted.py build/extracted/rb_opamp.spice $(FOLDED)

$(FOLDED): layout/rb_opamp.tcl layout/rb_trimdac.tcl circuits/rb_opamp.spice circuits/rb_trimdac.spice \
		scripts/fold_extracted.py
	$(MAKE) layout

# The layout plot in doc/ is generated here and committed.
layout-png: layout-gds
	$(PYTHON) scripts/layout_png.py $(LAYOUT) doc/rb_opamp_layout.png --width 700 --height 700

# Each block's shortest bench and the filter at the crossings of the supply, temperature, process and passive
# ranges
empty :=
space := $(empty) $(empty)
comma := ,
CROSSINGS := ss_cold_1v98 ss_hot ff_hot_1v62 ff_cold ff_hot_1v62_high_rc ff_cold_high_rc ss_cold_low_rc \
	ff_hot_high_rc sf_cold fs_cold sf_hot fs_hot
crossings: build
	rm -rf build/crossings
	status=0; \
	signoff sim benches/crossings.toml filter sleep opamp_ac opamp_reset dac tgate phases latch trim --corner $(subst $(space),$(comma),$(strip $(CROSSINGS))) \
		--samples 0 -j 8 --out build/crossings > build/crossings.log || status=1; \
	$(PYTHON) scripts/crossings_record.py build/crossings --record doc/records/crossings.md || status=1; \
	exit $$status

# The trim bench over many mismatch samples at tt; the record lists every failing sample.
MISMATCH_SAMPLES ?= 100
mismatch: build
	rm -rf build/mismatch
	status=0; \
	signoff sim signoff/redbiquad.toml trim --corner tt --samples $(MISMATCH_SAMPLES) -j 8 --out build/mismatch \
		> build/mismatch.log || status=1; \
	$(PYTHON) scripts/mismatch_record.py build/mismatch --samples $(MISMATCH_SAMPLES) \
		--record doc/records/mismatch.md --plot doc/trim_codes.png || status=1; \
	exit $$status

# The model bench of sign-off at one corner: block runs, the model, and the model against the filter at the
# preset trim codes. The response plot goes to build/model/.
model: $(FOLDED)
	$(PYTHON) scripts/model_bench.py --corner $(CORNER) --rc "$(RC)" --vdd $(VDD) --temp $(TEMP) $(if $(SLEEP),--sleep)

# The datasheet and its two plots are generated from the last signoff run and the records, and committed.
datasheet:
	$(PYTHON) scripts/datasheet.py --signoff build/signoff --out doc/datasheet.md

sizing:
	$(PYTHON) scripts/sizing.py --corner $(CORNER) --rc "$(RC)" --vdd $(VDD) --temp $(TEMP)

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Both configurations run even when the first fails, and the target fails if either does. The revision that
# was run goes beside the reports, where the datasheet reads it.
signoff: build
	mkdir -p build/signoff
	git describe --always --dirty > build/signoff/revision
	status=0; \
	signoff run signoff/rb_opamp.toml || status=1; \
	signoff run signoff/redbiquad.toml || status=1; \
	exit $$status

clean:
	rm -rf build
