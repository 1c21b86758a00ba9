PYTHON ?= python3
BUILD := build
COILS := coil_lg coil_ls coil_ld
CELLS := ensil_iref ensil_bias ensil_core ensil_out

.PHONY: all coils bench-coils netlists test lna signoff clean

all: coils netlists

# coil subcircuits
coils: $(COILS:%=$(BUILD)/coils/%.spice) $(BUILD)/coils/ensil_coils.spice

$(BUILD)/coils/%.spice: coils/%.toml $(wildcard spiral/*.py)
	$(PYTHON) -m spiral build $< --out $(BUILD)/coils

$(BUILD)/coils/ensil_coils.spice: coils/placement.toml $(COILS:%=coils/%.toml) $(wildcard spiral/*.py)
	$(PYTHON) -m spiral couple coils/placement.toml --out $(BUILD)/coils

bench-coils:
	$(PYTHON) -m spiral bench coils/coil_lg.toml

# xschem leaves
netlists: $(CELLS:%=$(BUILD)/xschem/%.spice)

$(BUILD)/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc xschem/netlist.sh
	sh xschem/netlist.sh $* $(BUILD)/xschem

test: all
	$(PYTHON) -m pytest -q -rxX tests

lna: all
	signoff sim signoff/ensil.toml function --corner tt

signoff: all
	signoff run signoff/ensil.toml

clean:
	rm -rf $(BUILD)
