PYTHON ?= python3
BUILD := build
COILS := coil_lg coil_ls coil_ld
CELLS := ensil_iref ensil_bias ensil_core ensil_out

.PHONY: all coils bench-coils netlists layout model layout-png schematic-pictures datasheet test lna signoff crossings twotone compression model-sweeps model-check clean need-kit

# tools and kit, each named when missing
need-kit:
	@test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "make: PDK_ROOT must name the folder that holds the ihp-sg13g2 kit (it is '$(PDK_ROOT)')" >&2; exit 1; }

need-%:
	@command -v $* >/dev/null 2>&1 || { echo "make: $* is not on PATH, and this target needs it" >&2; exit 1; }

all: coils netlists layout model $(BUILD)/spice/ensil_iref.spice $(BUILD)/spice/ensil_rf.spice $(BUILD)/spice/ensil_amp.spice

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

$(BUILD)/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc xschem/netlist.sh | need-kit need-xschem
	sh xschem/netlist.sh $* $(BUILD)/xschem

# drawn cells and the netlists that LVS compares them with
DRAWN := ensil_rf ensil_iref ensil_amp

layout: $(DRAWN:%=$(BUILD)/gds/%.gds)

$(BUILD)/gds/%.gds: layout/%.tcl layout/rows.tcl layout/magic.sh tools/extblock.py | need-kit need-magic
	sh layout/magic.sh $* $(BUILD)/gds

# ensil_amp reads the GDS of the two cells it places
$(BUILD)/gds/ensil_amp.gds: $(BUILD)/gds/ensil_rf.gds $(BUILD)/gds/ensil_iref.gds

$(BUILD)/spice/ensil_rf.spice: $(BUILD)/xschem/ensil_bias.spice $(BUILD)/xschem/ensil_core.spice $(BUILD)/xschem/ensil_out.spice spice/ensil_rf.spice
	@mkdir -p $(@D)
	cat $^ > $@

$(BUILD)/spice/ensil_iref.spice: $(BUILD)/xschem/ensil_iref.spice
	@mkdir -p $(@D)
	cp $< $@

$(BUILD)/spice/ensil_amp.spice: $(BUILD)/xschem/ensil_iref.spice $(BUILD)/spice/ensil_rf.spice spice/ensil_amp.spice
	@mkdir -p $(@D)
	cat $^ > $@

# the Verilog-A model, compiled once here; the model bench compiles its own copy at each corner
model: $(BUILD)/model/ensil_rf.osdi

$(BUILD)/model/ensil_rf.osdi: model/ensil_rf.va | need-openvaf
	@mkdir -p $(@D)
	openvaf $< -o $@

layout-png: $(DRAWN:%=$(BUILD)/gds/%.gds)
	$(PYTHON) tools/render_layout.py $(BUILD)/gds/ensil_rf.gds ensil_rf doc/ensil_rf_layout.png
	$(PYTHON) tools/render_layout.py $(BUILD)/gds/ensil_iref.gds ensil_iref doc/ensil_iref_layout.png
	$(PYTHON) tools/render_layout.py $(BUILD)/gds/ensil_amp.gds ensil_amp doc/ensil_amp_layout.png

# leaf schematics as SVG, committed under doc/schematics
schematic-pictures: | need-kit need-xschem
	sh tools/schematic_pictures.sh doc/schematics

# datasheet plots and table from one recorded sign-off run, committed under doc/
DATASHEET_RUN ?= $(BUILD)/signoff/ensil

datasheet:
	$(PYTHON) tools/datasheet.py $(DATASHEET_RUN) --doc doc/datasheet.md --out doc/datasheet

test: all | need-ngspice
	$(PYTHON) -m pytest -q -rxX tests

lna: all | need-signoff need-ngspice
	signoff sim signoff/ensil.toml function --corner tt

signoff: all | need-signoff need-ngspice
	signoff run signoff/ensil.toml

# outside CI: every row at the crossings of the specification's ranges
CROSSINGS_JOBS ?= 3

crossings: all | need-signoff need-ngspice
	$(PYTHON) tools/crossings.py --jobs $(CROSSINGS_JOBS)

# linearity records at the five corners, outside CI
LINEARITY_JOBS ?= 2

twotone compression: all | need-signoff need-ngspice
	mkdir -p $(BUILD)/linearity
	signoff sim benches/linearity.toml $@ -j $(LINEARITY_JOBS) --out $(BUILD)/linearity/$@ >$(BUILD)/linearity/$@.txt 2>&1; \
	status=$$?; cat $(BUILD)/linearity/$@.txt; exit $$status

# outside CI: compression and two-tone sweeps on the model at the five corners, and the model's
# two-tone intercept against the transistors' at tt
MODEL_JOBS ?= 3

model-sweeps: all | need-signoff need-ngspice
	mkdir -p $(BUILD)/model_sweeps
	signoff sim benches/model_sweeps.toml model_sweeps -j $(MODEL_JOBS) --out $(BUILD)/model_sweeps/run >$(BUILD)/model_sweeps/run.txt 2>&1; \
	status=$$?; cat $(BUILD)/model_sweeps/run.txt; exit $$status

model-check: all | need-signoff need-ngspice
	mkdir -p $(BUILD)/linearity $(BUILD)/model_check
	signoff sim benches/linearity.toml twotone --corner tt -j 1 --out $(BUILD)/linearity/twotone-tt >$(BUILD)/linearity/twotone-tt.txt 2>&1
	signoff sim signoff/ensil.toml model --corner tt --out $(BUILD)/model_check/run >$(BUILD)/model_check/run.txt 2>&1
	$(PYTHON) tools/model_check.py $(BUILD)/linearity/twotone-tt $(BUILD)/model_check/run

clean:
	rm -rf $(BUILD)
