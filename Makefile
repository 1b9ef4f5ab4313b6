# errnull build

export PDK ?= ihp-sg13g2
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := errnull_core errnull_output errnull_bias errnull_network errnull_mux errnull_lvlshift errnull_pulldown \
	errnull_hs_core errnull_hs_output errnull_hs_bias errnull_hs_mux
SHEETS := errnull_core errnull_network errnull_mux errnull_hs_core errnull_hs_mux
NETLISTS := $(CELLS:%=build/%.spice)

.PHONY: all netlists decoder layout sheets requirements sim test rules crossings signoff clean

all: netlists decoder layout merged model

netlists: $(NETLISTS)

decoder: build/errnull_decoder.spice

# drawn leaves; a block joins DRAWN once its script exists
DRAWN := $(patsubst layout/%.py,%,$(filter-out layout/draw.py,$(wildcard layout/errnull_*.py)))
LAYOUTS := $(DRAWN:%=build/gds/%.gds)

layout: $(LAYOUTS)

# Magic's extraction of each drawn leaf with every unit's fingers joined into its schematic device and the
# shorted dummies left out, which the channels' configurations simulate
MERGED := $(DRAWN:%=build/merged/%.spice)

.PHONY: merged
merged: $(MERGED)

build/merged/%.spice: build/gds/%.gds build/%.spice signoff/%.toml scripts/merge_extraction.py
	signoff extract signoff/$*.toml $*
	$(PYTHON) scripts/merge_extraction.py build/extracted/$*.spice build/$*.spice $@

# schematics typed out from their device tables
sheets: $(SHEETS:%=xschem/%.sch)

xschem/%.sch: xschem/%.txt scripts/xschem_sheet.py
	$(PYTHON) scripts/xschem_sheet.py $< $@

# leaf cells from xschem; xschem needs its folder under HOME
build/%.spice: xschem/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o build --tcl 'set undo_type memory; set top_is_subckt 1' $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# decoder gates from the RTL
build/errnull_decoder.v: rtl/errnull_decoder.sv scripts/synth_decoder.tcl
	@mkdir -p build
	TMPDIR=/tmp yosys -q -c scripts/synth_decoder.tcl

# decoder SPICE by OpenROAD's CDL writer, with the kit's pin order
build/errnull_decoder.spice: build/errnull_decoder.v scripts/decoder_netlist.tcl
	openroad -no_init -exit scripts/decoder_netlist.tcl

.PHONY: logic flow

# decoder bench, reset test and mode check, with the channel model
logic: requirements all
	signoff sim signoff/errnull.toml logic_sim --corner tt

# decoder through the kit's stock flow, and a picture of the routed block
flow: decoder
	$(PYTHON) scripts/logic_flow.py
	$(PYTHON_EXE) scripts/decoder_png.py

# drawn leaves from the kit's PCells
build/gds/%.gds: layout/%.py layout/draw.py
	@mkdir -p build/gds
	$(PYTHON_EXE) $< $@

# the high-side mux is the low-side one with wider PMOS switches
build/gds/errnull_hs_mux.gds: layout/errnull_mux.py

# Python packages of the measurements and tests
requirements:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

sim: requirements all
	signoff sim signoff/errnull.toml channel --corner tt

test: requirements all
	$(PYTHON) -m pytest -v tests

# LU.b, wide-metal spacing, cuts wholly inside their conductors and matched pairs under MIM and TopMetal,
# by the project's own script
# The output stages, network, pull-down and shifter hold no matched transistor pair.
PAIRS_errnull_core := --pair gates:INN,INP --pair mirror:B --pair mirror:G
PAIRS_errnull_hs_core := --pair gates:INN,INP --pair mirror:B --pair mirror:G
PAIRS_errnull_mux := --pair drains:INP,INN
PAIRS_errnull_hs_mux := --pair drains:INP,INN
PAIRS_errnull_bias := --pair mirror:IMON
PAIRS_errnull_hs_bias := --pair mirror:IMON --pair mirror:IBIAS --pair mirror:VBI

rules: $(DRAWN:%=rules-%)

rules-%: build/gds/%.gds
	@echo "== kit rules $<"
	$(PYTHON_EXE) scripts/kit_rules.py $(PAIRS_$*) $<

# crossings beyond the corners of CI, recorded in doc/crossings.rst
crossings: requirements all
	$(PYTHON) scripts/crossings.py --side low
	$(PYTHON) scripts/crossings.py --side high

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: all
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build

.PHONY: datasheet

# electrical table of the datasheet, from the values of the last make signoff
AT ?= the last make signoff

datasheet:
	$(PYTHON) scripts/datasheet_table.py doc/electrical.rst \
		build/signoff/errnull/spec/values.csv "signoff run signoff/errnull.toml at $(AT)" \
		$(foreach block,core network output bias mux lvlshift pulldown,\
		build/signoff/errnull_$(block)/spec/values.csv "signoff run signoff/errnull_$(block).toml at $(AT)")
	$(PYTHON) scripts/network_spread.py build/signoff/errnull_network/spec/network \
		"signoff run signoff/errnull_network.toml at $(AT)" doc/network_spread.rst
	$(PYTHON) scripts/datasheet_table.py --side high --limits signoff/errnull_hs.toml \
		$(foreach block,core output bias mux,--limits signoff/errnull_hs_$(block).toml) doc/electrical_hs.rst \
		build/signoff/errnull_hs/spec/values.csv "signoff run signoff/errnull_hs.toml at $(AT)" \
		$(foreach block,core output bias mux,\
		build/signoff/errnull_hs_$(block)/spec/values.csv "signoff run signoff/errnull_hs_$(block).toml at $(AT)")

.PHONY: curves curves-hs records

# datasheet curves, from runs of the benches at tt, ss_cold and ff_hot
curves: requirements all
	$(PYTHON) scripts/datasheet_curves.py

# the high-side channel's curves, doc/hs_*.png
curves-hs: requirements all
	$(PYTHON) scripts/datasheet_curves.py --side high

# long records on the Verilog-A model, written to doc/model_records.rst
records: requirements all model
	$(PYTHON) scripts/model_records.py

.PHONY: model

# channel model for ngspice's pre_osdi
model: build/errnull_channel.osdi

build/errnull_channel.osdi: model/errnull_channel.va
	@mkdir -p build
	openvaf $< -o $@

.PHONY: model-params

# fitted parameter set of each corner beside the model, the typical one as its defaults
model-params: requirements all
	$(PYTHON) scripts/model_params.py

.PHONY: pictures

# layout pictures for the datasheet, from a fresh draw of each leaf
pictures:
	@mkdir -p build/pictures
	@for block in $(DRAWN); do $(PYTHON_EXE) layout/$$block.py build/pictures/$$block.gds doc/$${block}_layout.png || exit 1; done
