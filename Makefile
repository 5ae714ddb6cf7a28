# redbiquad
CORNER ?= tt
VDD ?= 1.8
TEMP ?= 27
PYTHON ?= python3

COSIM := build/rb_cal_cosim.so
RTL := rtl/rb_cal_cosim.v rtl/rb_cal.sv

.PHONY: all build sim sizing test pytest signoff clean

all: build

build: $(COSIM)

# vlnggen names the library after the first .v argument, so the wrapper goes first.
$(COSIM): $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen $(addprefix ../../,$(RTL))
	cp build/cosim/rb_cal_cosim.so $@

sim: $(COSIM)
	$(PYTHON) scripts/sim.py --corner $(CORNER) --vdd $(VDD) --temp $(TEMP)

sizing:
	$(PYTHON) scripts/sizing.py --corner $(CORNER) --vdd $(VDD) --temp $(TEMP)

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: $(COSIM)
	signoff run signoff/redbiquad.toml

clean:
	rm -rf build
