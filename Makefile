PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt_27c_1v80

.PHONY: all setup test pytest signoff pending settle bench swaps datasheet clean

all:
	$(PYTHON) -m compileall -q ammolite benches

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

test: all pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q

signoff:
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

settle:
	signoff sim signoff/ammolite.toml settle --corner $(CORNER)

bench:
	signoff sim signoff/ammolite.toml $(BENCH) --corner $(CORNER)

# HEADER and NETLIST name the header.spice and cells.spice that a signoff run of the settle bench left
swaps:
	$(PYTHON) scripts/swaps.py $(HEADER) $(NETLIST)

datasheet:
	$(PYTHON) scripts/datasheet.py build/signoff/ammolite/report.json "$(RUN)"

clean:
	rm -rf build spec
