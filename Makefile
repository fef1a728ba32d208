# Broadcoil: build, simulate, test.
#   make sim     the system bench at tt (the main job), figures printed
#   make test    unit tests of the measurement code, then signoff run on each configuration
# Block benches at a corner: make bench B=sr_switch CORNER=ss_hot
# Offset over mismatch at one corner: make offset CORNER=tt

CONFIG  ?= signoff/broadcoil.toml
CORNER  ?= tt
PYTHON  ?= python3
SIGNOFF ?= signoff

RTL_VVP := build/rtl/cal_sar.vvp

.PHONY: all rtl sim test pytest signoff bench offset clean

all: rtl

rtl: $(RTL_VVP)

# cal_sar for d_cosim (Icarus): the benches load build/rtl/cal_sar.vvp
$(RTL_VVP): rtl/cal_sar.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

sim: rtl
	$(SIGNOFF) sim $(CONFIG) system --corner tt

test: rtl pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	$(SIGNOFF) run $(CONFIG)

bench: rtl
	$(SIGNOFF) sim $(CONFIG) $(B) --corner $(CORNER)

offset: rtl
	$(SIGNOFF) sim $(CONFIG) offset --corner $(CORNER)

clean:
	rm -rf build spec
