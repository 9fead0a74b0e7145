# TERSA readout channel
CONFIG := signoff/tersa.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RC_CONFIG := signoff/tersa_rc.toml
CORNER ?= tt
BENCHES := pulse noise loop ofsdac_loop bias_loop startup startup_slow startup_zero linearity leakage offset logic bins \
	row row_startup row_startup_zero row_interstrip row_noise row_supply
# each curve is a figure:: procedure in doc/plots.tcl and a rule below
CURVES := curve-pulse curve-bins curve-model curve-row
RECORDS := build/records
export TMPDIR ?= /tmp

.PHONY: all signoff agreement test check-trim check-measure cases results trimdec flow model records logic layout picture crossings split datasheet gnuplot $(CURVES) $(BENCHES) clean

# sign-off of the whole channel at every corner
all: signoff

# The front end's two configurations (wire resistance) run one after the other on two cores of
# their own, beside the channel's on the rest, so that their long single-thread runs overlap its
# short ones; their logs are printed when they end. Past eight ngspice at once on eight cores every
# run slowed several times over.
SIDE_CONFIGS := signoff/tersa_rc.toml signoff/tersa_frontend.toml
SIDE_CORES := 2
MAIN_CORES := $(shell echo $$(( $$(nproc) > 4 ? $$(nproc) - $(SIDE_CORES) : 2 )))
signoff: trimdec layout
	mkdir -p build
	( status=0; for config in $(SIDE_CONFIGS); do \
		signoff run $$config -j $(SIDE_CORES) > build/$$(basename $$config .toml).log 2>&1 || status=1; \
	done; exit $$status ) & side=$$!; status=0; \
	for config in $(filter-out $(SIDE_CONFIGS),$(CONFIGS)); do signoff run $$config -j $(MAIN_CORES) || status=1; done; \
	wait $$side || status=1; for config in $(SIDE_CONFIGS); do cat build/$$(basename $$config .toml).log; done; \
	exit $$status

# pulse and noise with and without the front end's wire resistance, from the reports of one run
agreement:
	tclsh bench/agreement.tcl build/signoff/tersa/report.json build/signoff/tersa_rc/report.json \
		signoff/pending build/layout/tersa_frontend.mag

test: check-trim check-measure signoff agreement

# trim procedure, bench measurements and datasheet plots
check-trim:
	python3 -m pytest -q tests

check-measure:
	tclsh tests/measure.test
	tclsh tests/bins.test
	tclsh tests/plots.test
	tclsh tests/model.test
	tclsh tests/results.test
	tclsh tests/agreement.test
	tclsh tests/noise_split.test
	tclsh tests/wire_resistance.test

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

# decoder through the stock OpenROAD flow, from its RTL into build/flow
flow:
	tclsh flow/tersa_trimdec.tcl

# Verilog-A model of the channel for ngspice; the model bench compiles its own copy
model: build/model/tersa_channel.osdi

build/model/tersa_channel.osdi: model/tersa_channel.va
	mkdir -p build/model
	openvaf $< -o $@

# Records on the model, outside CI: the linearity sweep at tt and ss_cold with the transistors'
# 2, 16 and 40 fC beside it, and a 200-hit pile-up record at tt. The model bench's run at each
# corner leaves the card, header and cells that the records use.
records: trimdec layout
	rm -rf $(RECORDS)
	signoff sim $(CONFIG) model --corner tt,ss_cold -j 1 --out $(RECORDS)/model
	for corner in tt ss_cold; do tclsh model/records.tcl linearity $(RECORDS) $$corner || exit 1; done
	tclsh model/records.tcl pileup $(RECORDS) tt | tee $(RECORDS)/pileup_tt.txt

# front-end layout from the kit's generators
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/tersa_frontend.mag

build/layout/tersa_frontend.mag: layout/tersa_frontend.tcl
	rm -rf build/layout
	mkdir -p build
	$(MAGIC) layout/tersa_frontend.tcl > build/layout.log 2>&1 || true
	@if grep -i error build/layout.log; then rm -rf build/layout; exit 1; fi
	@test -f $@
	@test -f build/layout/tersa_frontend_rgate.inc

# the committed picture of the layout; KLayout renders it from Python, having no Tcl
picture: build/layout/tersa_frontend.mag
	$(PYTHON_EXE) layout/render.py build/layout/tersa_frontend.gds doc/tersa_frontend.png

# datasheet curves, each rebuilt from its own run into doc/
DATASHEET_RUNS := build/datasheet
PULSE_CORNERS := tt,ss_hot,ff_cold,ss_cold,ff_hot,ss_cold_hv_high
PLOT := tclsh doc/plots.tcl

datasheet: picture $(CURVES)

# one run at a time, each within two cores
.NOTPARALLEL: datasheet

gnuplot:
	@command -v gnuplot >/dev/null || { apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq gnuplot-nox; }

curve-row: trimdec layout gnuplot
	signoff sim $(CONFIG) row --corner tt -j 1 --out $(DATASHEET_RUNS)/row
	$(PLOT) crosstalk doc/crosstalk.png $(DATASHEET_RUNS)/row/spec/row/tt/post.log

# The pulse bench runs at its rows' own corners, the six of the sign-off among them: with --corner
# every row would be judged at every corner named, the typical power budget too.
curve-pulse: trimdec layout gnuplot
	signoff sim $(CONFIG) pulse -j 2 --out $(DATASHEET_RUNS)/pulse
	$(PLOT) pulse_corners doc/pulse_corners.png $(DATASHEET_RUNS)/pulse $(PULSE_CORNERS)

# The bins rows run at their own corners and points, the edge sweep at tt and the kit's sheet values
# at ff_hot and ss_cold. signoff sim would add a --at to every row's own, and a run that gets both
# edge_guard_pct and res_factor fails. The bench itself runs four ngspice at once, hence -j 1.
curve-model: records gnuplot
	$(PLOT) linearity doc/linearity.png $(RECORDS)/linearity_tt.tsv $(RECORDS)/linearity_ss_cold.tsv
	$(PLOT) pileup doc/pileup.png $(RECORDS)/pileup_tt.tsv

curve-bins: trimdec layout gnuplot
	signoff sim $(CONFIG) bins -j 1 --out $(DATASHEET_RUNS)/bins
	awk 'FNR == 1 && NR != 1 {next} {print}' $(DATASHEET_RUNS)/bins/spec/bins/tt_edge_guard_pct_0.5*/bins.tsv \
		> $(DATASHEET_RUNS)/bins/sweep.tsv
	$(PLOT) bins doc/bins.png $(DATASHEET_RUNS)/bins/sweep.tsv $(addprefix $(DATASHEET_RUNS)/bins/spec/bins/,\
		ff_hot_res_factor_1/bins.tsv ss_cold_res_factor_1/bins.tsv)

# Output noise power at tt split by net and by device, on the front end extracted with and
# without its wire resistance, for doc/layout.md
SPLIT := build/split
split: trimdec layout
	rm -rf $(SPLIT)
	signoff sim $(RC_CONFIG) noise --corner tt --at split=1 -j 1 --out $(SPLIT)/rc
	signoff sim $(CONFIG) noise --corner tt --at split=1 -j 1 --out $(SPLIT)/c
	for kind in rc c; do run=$$(echo $(SPLIT)/$$kind/spec/noise/tt_split_*); \
		tclsh bench/noise_split.tcl $$run/noise_split.raw $$run/cells.spice > $(SPLIT)/$$kind.md || exit 1; \
		cat $(SPLIT)/$$kind.md; done

# one bench at one corner, while designing: make pulse CORNER=ss_hot, make loop AT=cdet=1.5p
$(BENCHES): trimdec layout
	signoff sim $(CONFIG) $@ --corner $(CORNER) $(if $(AT),--at $(AT))

# each block's shortest bench at the crossings of the ranges, outside CI
crossings: trimdec layout
	signoff sim bench/crossings.toml pulse loop ofsdac_loop bias_loop startup --out build/crossings | tee build/crossings.log

clean:
	rm -rf build spec
