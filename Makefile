# errnull build

export PDK ?= ihp-sg13g2
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := errnull_core errnull_output errnull_bias errnull_network errnull_mux errnull_lvlshift errnull_pulldown
SHEETS := errnull_core errnull_output errnull_bias errnull_network errnull_mux
NETLISTS := $(CELLS:%=build/%.spice)

.PHONY: all netlists decoder sheets sim test signoff clean

all: netlists decoder

netlists: $(NETLISTS)

decoder: build/errnull_decoder.spice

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

build/errnull_decoder.spice: build/errnull_decoder.v scripts/gates_to_spice.py
	$(PYTHON) scripts/gates_to_spice.py $< $@

sim: all
	signoff sim signoff/errnull.toml channel --corner tt

test: all
	$(PYTHON) -m pytest -v tests

signoff: all
	signoff run signoff/errnull.toml

clean:
	rm -rf build
