PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt_27c_1v80

.PHONY: all setup test pytest signoff pending settle bench swaps datasheet pump-crossings clean corner-skew corner-start settle-slow ff-operating-point crossings layout extracted figures-layout flow figures-flow spine-wire figures-jitter jitter-check corner-mismatch-slow

all:
	$(PYTHON) -m compileall -q ammolite benches

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

test: all pytest layout extracted signoff pending

layout: build/layout/ring.gds

# the ring drawn from the kit's device generators; Magic writes its generated cells beside the GDS
build/layout/ring.gds: layout/ring.tcl
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
		../../layout/ring.tcl < /dev/null > magic.log 2>&1
	test -s build/layout/ring.gds

# the benches of signoff/ammolite.toml simulate Magic's extraction with its parallel fingers merged
extracted: build/extracted/ring_merged.spice

build/extracted/ring_merged.spice: build/layout/ring.gds scripts/merge_parallel.py cells/ring.spice
	signoff extract signoff/ring.toml ring
	$(PYTHON) scripts/merge_parallel.py build/extracted/ring.spice $@

figures-layout: build/layout/ring.gds
	$(PYTHON_EXE) scripts/plot_layout.py build/layout/ring.gds doc/figures/ring_layout.png

# the logic through the stock ORFS flow into build/flow, timed after routing at each Liberty corner
FLOW_GDS := build/flow/results/sky130hd/ammolite_ctrl/base/6_final.gds

flow:
	$(PYTHON) scripts/flow.py

figures-flow:
	$(PYTHON_EXE) scripts/plot_flow_layout.py $(FLOW_GDS) doc/figures/flow_layout.png

# the output buffer's spine wire at nominal, high and low capacitance (Magic's extraction styles)
spine-wire: layout/spine_wire.tcl scripts/node_caps.py
	mkdir -p build/spine_wire
	for style in "()" "(hrhc)" "(lrlc)"; do \
		( cd build/spine_wire && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
			../../layout/spine_wire.tcl "$$style" < /dev/null > magic.log 2>&1 ) && \
		printf '%s ' "style $$style:" && $(PYTHON) scripts/node_caps.py build/spine_wire/spine.spice spine || exit 1; \
	done

pytest:
	$(PYTHON) -m pytest -q

# one memo of ngspice runs for each signoff run, shared by its benches and its planted faults' runs
# (ammolite/memo.py); it starts empty, so nothing is read from an earlier run
SIM_MEMO := $(CURDIR)/build/sim-memo

signoff:
	@rm -rf $(SIM_MEMO) && mkdir -p $(SIM_MEMO)
	@for config in $(CONFIGS); do AMMOLITE_SIM_MEMO=$(SIM_MEMO) signoff run $$config || exit 1; done

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

settle: extracted
	signoff sim signoff/ammolite.toml settle --corner $(CORNER)

bench: extracted
	signoff sim signoff/ammolite.toml $(BENCH) --corner $(CORNER)

# HEADER and NETLIST name the header.spice and cells.spice that a signoff run of the settle bench left
swaps:
	$(PYTHON) scripts/swaps.py $(HEADER) $(NETLIST)

# corner-run sweeps outside CI; HEADER and NETLIST name the header.spice and cells.spice that a corner-bench
# run left at tt_27c_1v80, BAND the band it printed
SWEEP_RING = $(if $(BAND),--band $(BAND))

corner-skew:
	$(PYTHON) scripts/corner_sweep.py calibrate $(HEADER) $(NETLIST) build/sweeps/skew
	$(PYTHON) scripts/corner_sweep.py skew $(HEADER) $(NETLIST) build/sweeps/skew 0 0.33 0.78 $(SWEEP_RING) --jobs 3

corner-start:
	$(PYTHON) scripts/corner_sweep.py start $(HEADER) $(NETLIST) build/sweeps/start -10 10 $(SWEEP_RING)

settle-slow: extracted
	signoff sim signoff/ammolite.toml settle --corner ss_125c_1v71 --samples 0

# the corner bench at ss_125c_1v71 with five mismatch samples beside the nominal run, outside CI (about 40 minutes
# of CPU); JOBS runs that many samples at once
JOBS ?= 2

corner-mismatch-slow: extracted
	mkdir -p build/sweeps
	signoff sim signoff/ammolite.toml corner --corner ss_125c_1v71 --samples 5 -j $(JOBS) \
		--out build/sweeps/corner_mismatch_slow > build/sweeps/corner_mismatch_slow.log 2>&1; \
		status=$$?; cat build/sweeps/corner_mismatch_slow.log; exit $$status

ff-operating-point:
	$(PYTHON) scripts/ff_operating_point.py $(HEADER) $(NETLIST) build/sweeps/operating_point

datasheet:
	$(PYTHON) scripts/datasheet.py build/signoff/ammolite/report.json "$(RUN)"

# pfdcp and bias benches at the named corners and at the crossings of the specification's ranges, outside CI,
# then the linear loop estimate over all of them
PUMP_DIR := build/pump_crossings
PUMP_CORNERS := tt_27c_1v80 ss_125c_1v71 ff_m40c_1v89 ss_m40c_1v71 ff_125c_1v71 ff_m40c_1v89_rc_high ss_125c_1v71_rc_low

$(PUMP_DIR)/crossings.toml:
	mkdir -p $(PUMP_DIR)
	printf '%s\n' 'include = "signoff/ammolite.toml"' 'name = "crossings"' \
		'[[corner]]' 'name = "ss_m40c_1v71"' 'process = "ss"' 'vdd = 1.71' 'temp = -40' 'res = "high"' 'cap = "high"' \
		'[[corner]]' 'name = "ff_125c_1v71"' 'process = "ff"' 'vdd = 1.71' 'temp = 125' 'res = "low"' 'cap = "low"' \
		'[[corner]]' 'name = "ff_m40c_1v89_rc_high"' 'process = "ff"' 'vdd = 1.89' 'temp = -40' 'res = "high"' 'cap = "high"' \
		'[[corner]]' 'name = "ss_125c_1v71_rc_low"' 'process = "ss"' 'vdd = 1.71' 'temp = 125' 'res = "low"' 'cap = "low"' \
		> $(PUMP_DIR)/crossings.toml

pump-crossings: $(PUMP_DIR)/crossings.toml
	for corner in $(PUMP_CORNERS); do \
		signoff sim $(PUMP_DIR)/crossings.toml pfdcp --corner $$corner --out $(PUMP_DIR)/pfdcp_$$corner --samples 0 -j 1 \
			| tee $(PUMP_DIR)/pfdcp_$$corner.log; \
		signoff sim $(PUMP_DIR)/crossings.toml bias --corner $$corner --out $(PUMP_DIR)/bias_$$corner --samples 0 -j 1 \
			| tee $(PUMP_DIR)/bias_$$corner.log; \
	done
	$(PYTHON) scripts/pump_loop.py $(PUMP_DIR)/pfdcp_*.log | tee $(PUMP_DIR)/loop.txt

# each block's shortest bench and the model at the four crossings, four corners at a time
CROSSINGS := ss_m40c_1v71 ff_125c_1v71 ff_m40c_1v89_rc_high ss_125c_1v71_rc_low
CROSSING_BENCHES := bias outbuf dividers ring injpulse prc pfdcp model

crossings: $(PUMP_DIR)/crossings.toml extracted
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do \
		( for bench in $(CROSSING_BENCHES); do \
			signoff sim $(PUMP_DIR)/crossings.toml $$bench --corner $$corner --out build/crossings/$${bench}_$$corner \
				--samples 0 -j 1 > build/crossings/$${bench}_$$corner.log 2>&1; \
		done ) & \
	done; wait
	grep -h "^[a-z]* [a-z0-9_]*: \|row " build/crossings/*.log

clean:
	rm -rf build spec

# phase noise by source from the jitter.json of a model-bench run at tt_27c_1v80; RUN names the run folder
figures-jitter:
	$(PYTHON) scripts/plot_phase_noise.py $(RUN)/spec/model/tt_27c_1v80/jitter.json doc/figures/phase_noise.png

# the kicked sensitivity against a transient of the ring with seeded trrandom noise on its nodes, outside CI;
# HEADER and NETLIST name the header.spice and cells.spice of a model-bench run at tt_27c_1v80, BAND and VCTRL
# the band and vctrl that its jitter note printed
jitter-check:
	$(PYTHON) scripts/jitter_check.py $(HEADER) $(NETLIST) $(BAND) $(VCTRL) build/sweeps/jitter_check
