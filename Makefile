# TERSA readout channel
CONFIG := signoff/tersa.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
BENCHES := pulse noise loop ofsdac_loop bias_loop startup startup_slow startup_zero linearity offset logic bins model
export TMPDIR ?= /tmp

.PHONY: all signoff test check-trim check-measure cases results trimdec logic layout picture crossings osdi $(BENCHES) clean

# sign-off of the whole channel at every corner
all: signoff

signoff: trimdec layout
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: check-trim check-measure signoff

# trim procedure and bench measurements
check-trim:
	python3 -m pytest -q tests

check-measure:
	tclsh tests/measure.test
	tclsh tests/bins.test
	tclsh tests/model.test

cases:
	tclsh tests/cases/make_cases.tcl

results:
	tclsh doc/results.tcl

# decoder: RTL to kit cells to a SPICE subcircuit
trimdec: analog/tersa_trimdec.spice

build/trimdec/tersa_trimdec.v: rtl/tersa_trimdec.sv rtl/synth.tcl
	mkdir -p build/trimdec
	yosys -q -c rtl/synth.tcl

analog/tersa_trimdec.spice: build/trimdec/tersa_trimdec.v rtl/spice.tcl
	tclsh rtl/spice.tcl build/trimdec/tersa_trimdec.v $@

# Verilog-A model of the channel for ngspice; the model bench compiles its own copy
osdi: build/model/tersa_channel.osdi

build/model/tersa_channel.osdi: model/tersa_channel.va
	mkdir -p build/model
	openvaf $< -o $@

# front-end layout from the kit's generators
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/tersa_frontend.mag

build/layout/tersa_frontend.mag: layout/tersa_frontend.tcl
	rm -rf build/layout
	mkdir -p build
	$(MAGIC) layout/tersa_frontend.tcl > build/layout.log 2>&1 || true
	@if grep -i error build/layout.log; then rm -rf build/layout; exit 1; fi
	@test -f $@

# the committed picture of the layout; KLayout renders it from Python, having no Tcl
picture: build/layout/tersa_frontend.mag
	$(PYTHON_EXE) layout/render.py build/layout/tersa_frontend.gds doc/tersa_frontend.png

# one bench at one corner, while designing: make pulse CORNER=ss_hot, make loop AT=cdet=1.5p
$(BENCHES): trimdec layout
	signoff sim $(CONFIG) $@ --corner $(CORNER) $(if $(AT),--at $(AT))

# each block's shortest bench at the crossings of the ranges, outside CI
crossings: trimdec layout
	signoff sim bench/crossings.toml pulse loop ofsdac_loop bias_loop startup --out build/crossings | tee build/crossings.log

clean:
	rm -rf build spec
