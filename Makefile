# runhallbias build and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
export PDK_ROOT ?= /opt/pdk

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TABLES := build/sizing/tables.stamp
SIZES := build/sizing/blocks.txt

.PHONY: all deps tables sizes signoff pytest test pending clean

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

# Run the whole sign-off on every configuration
signoff: $(SIZES)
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

test: pytest signoff pending

clean:
	rm -rf build

# Sweeps outside CI that write their records into doc
.PHONY: crossings reference-impedance

crossings:
	$(PYTHON) -m sweep.crossings

reference-impedance:
	$(PYTHON) -m sweep.reference_impedance
