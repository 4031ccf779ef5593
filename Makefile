# runhallbias build and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
export PDK_ROOT ?= /opt/pdk

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TABLES := build/sizing/tables.stamp
SIZES := build/sizing/blocks.txt
MODEL := build/model/runhallbias.osdi

.PHONY: all deps tables sizes model signoff pytest test pending clean

all: deps sizes signoff

# Install the Python packages that the project imports
deps:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# Build the gm/ID and delay tables from ngspice sweeps
$(TABLES): sizing/tables.py sizing/ngspice.py sizing/corners.py
	$(PYTHON) -m sizing tables --out build/sizing
	touch $@

tables: $(TABLES)

# Print every block's sizes from the budgets
$(SIZES): $(TABLES) sizing/budgets.py sizing/blocks.py sizing/lookup.py
	$(PYTHON) -m sizing blocks --tables build/sizing --csv build/sizing/blocks.csv | tee $@

sizes: $(SIZES)

# Compile the behavioural model for ngspice
$(MODEL): model/runhallbias.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

model: $(MODEL)

# Draw every block, then measure its latch-up and wide-line rules
BLOCKS := return_regulator vtoi mirror power_control

layout: $(addprefix layout-,$(BLOCKS))

$(addprefix layout-,$(BLOCKS)): layout-%:
	$(PYTHON) layout/$*.py
	$(PYTHON) layout/rules.py build/gds/$*.gds

# Draw the layout pictures for the documents (outside CI)
layout-png: layout
	$(PYTHON) layout/picture.py $(BLOCKS)

# Check the regulator's layout with the kit's KLayout LVS deck
# The deck reads CDL with the kit's taps and the dummies, which layout/lvs_netlist.py adds to the simulation netlist.
# run_lvs.py exits with 0 on a mismatch, so the verdict is read from its log.
lvs-klayout: layout
	rm -rf build/lvs_klayout
	mkdir -p build/lvs_klayout
	$(PYTHON) layout/lvs_netlist.py netlist/return_regulator.spice build/lvs_klayout/return_regulator.cdl
	$${PYTHON_EXE:-python3} $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py --layout=build/gds/return_regulator.gds \
	  --netlist=build/lvs_klayout/return_regulator.cdl --topcell=return_regulator --run_dir=build/lvs_klayout --run_mode=deep
	grep "Netlists match" build/lvs_klayout/return_regulator.log

.PHONY: layout layout-png lvs-klayout $(addprefix layout-,$(BLOCKS))

# Run the whole sign-off on every configuration
signoff: $(SIZES) layout $(MODEL)
	@set -e; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run $$config 2>&1 | tee build/signoff-$$name.log; \
	  last=$$(tail -n 1 build/signoff-$$name.log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "$$config ended in: $$last"; exit 1;; esac; \
	done

pytest: deps
	$(PYTHON) -m pytest -q tests

pending:
	@echo "signoff/pending (open items):"
	@cat signoff/pending

test: pytest lvs-klayout signoff pending

clean:
	rm -rf build

# Sweeps outside CI that write their records into doc
.PHONY: crossings reference-impedance drive-range datasheet-plots

crossings: layout
	$(PYTHON) -m sweep.crossings

reference-impedance: layout
	$(PYTHON) -m sweep.reference_impedance

drive-range: layout
	$(PYTHON) -m sweep.drive_range

# Draw the datasheet plots from runs that already exist
datasheet-plots:
	$(PYTHON) -m sweep.datasheet_plots

.PHONY: average-current

average-current: layout model
	$(PYTHON) -m sweep.average_current

# Sign off, then write the datasheet's characteristics and plots from that run (outside CI)
.PHONY: datasheet

datasheet: signoff drive-range average-current
	$(PYTHON) -m sweep.characteristics
	$(PYTHON) -m sweep.datasheet_plots
