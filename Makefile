# CELSI byte lane: the main job, the tests and the plots.
#   make lane           installs what the project needs (make setup), then PRBS7 through the transistor
#                       lane at the typical corner (signoff sim): block runs, the model fitted to them, the
#                       logic trained on the model, then the lane on the trained codes; the run's commit in
#                       its folder (commit)
#   make test           installs what the project needs, then the project's tests (pytest)
#   make setup          the pinned Python packages (requirements.txt), and a check of the tools on PATH
#   make layout         the drawn receiver front end: layout/rx_fe.py writes build/gds/rx_fe.gds (klayout.db)
#   make plots          the PNGs of docs/img from simulations: channel loss, the typical eye, training, and
#                       the layout; each title names its run by command and commit (RUN), never by a folder
#   make margins        docs/img/bathtub.png and margin_scan.png: the link model's bathtub and margin scan
#                       at the trained codes, from a blocks run (MARGIN_BLOCKS) and the transistor-lane
#                       points beside them (MARGIN_POINTS, run by make margin-points)
#   make margin-points  the transistor lane's points of the margin scan (data bit 0, three ngspice runs
#                       at a time) on the blocks run's corner header and netlist
#   make lane-standins  the lane deck on the behavioural stand-ins of benches/standins (never a sign-off)
#   make train-sweep    the logic trained on the link model over CASES (200) cases of per-bit offsets and skews
#                       drawn with fixed seeds, JOBS (3) at a time (celsi/train_sweep.py), on PARAMS (default:
#                       the blocks run's params.json under build/, made first by signoff sim ... blocks when
#                       absent); summary in build/train_sweep (summary.json, summary.md); fails on a crash
#   make trim-settings  the trim bench's deck at every setting 0..3 (celsi.trim --bench --all-settings, four
#                       ngspice runs side by side) at TRIM_CORNER (ss_125C_1v71) on the corner header and netlist
#                       of signoff sim's trim bench there (run first when absent), in build/trim_settings;
#                       the sign-off bench itself measures the setting that the slow corner trains
#   make lane-repair    the transistor lane at tt_025C_1v80 with lane LANE_REPAIR_DEAD's (3) far-end microbump
#                       open: block runs, the model, the byte logic with its spare trained on the nine-lane
#                       model with that lane dead and repaired, then PRBS7 on the eight data bits through
#                       the spare (python3 -m celsi.lane_repair, a design run), on the corner header and
#                       netlist of a signoff sim run (LANE_REPAIR_SIM: the blocks bench's at tt, which holds
#                       every cell the lane needs; run first when absent), in build/lane_repair, log
#                       build/lane_repair.txt
#   make signoff        the layout, then signoff run on signoff/rx_fe.toml and signoff/celsi.toml, whole, with
#                       CI's slots and thread counts (one after the other; CI runs them side by side), each
#                       run's commit written in its folder (commit) after it; it fails if either fails
#   make flow           the byte logic with its spare (rtl/, top celsi_logic at BITS = 9, flow/config.mk's
#                       VERILOG_TOP_PARAMS) through the kit's stock OpenROAD flow for sky130hd in build/flow
#                       (flow/run.sh), and its figures from the flow's reports (python3 -m celsi.flow): the
#                       sign-off bench flow's run
#   make flow16         the same flow on celsi16_logic (the two bytes of nine lanes, flow/celsi16_logic.sdc) in
#                       build/flow16 (python3 -m celsi.flow --top celsi16_logic): a longer run whose results are
#                       recorded (flow/config.mk, "The flow's time"), not CI's
#   make datasheet      README's tables and docs/datasheet.md from the whole runs in build/signoff (make
#                       signoff's, or RUN_DIR=<a CI clone>/build/signoff)
#   make synth          the logic's quick synthesis (celsi/synth.py) of SYNTH_TOP: celsi16_logic, the default,
#                       in build/synth (flow/celsi16_logic.sdc), or celsi_logic, the byte with its spare
#                       (BITS = 9: read_slang's -G BITS=9, celsi/synth.py's PARAMS), in build/synth_byte
#                       (flow/celsi_logic.sdc): yosys (read_slang, synth -flatten, abc on tt_025C_1v80), then
#                       OpenSTA at ss_100C_1v60 with ideal clocks and no wires; cells, flip-flops, both by
#                       module, worst setup and hold slack, loops and latches
#   make lint           verilator --lint-only -Wall on rtl/*.sv (top celsi16_logic, then top celsi_logic at
#                       BITS = 8 and at BITS = 9) with the waivers of flow/lint.vlt (flow/lint.sh); fails on
#                       any other warning
#   make logic-phases   the logic bench (python3 -m celsi.logic_bench) at four phases of wclk against clk250
#                       (LOGIC_PHASES=4; CI runs two), JOBS (3) cases at a time, in build/logic_phases
#   make lock           refreshes the locked copies from ../shared/lock (commit them)

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -ec
PYTHON ?= python3
# the Python that has the klayout module (the machine's $PYTHON_EXE; python3 where it is not set)
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
GDS = build/gds/rx_fe.gds
CORNER ?= tt_025C_1v80
# A run is named by its command and its commit, never by a folder of the machine. signoff's report.json
# records no commit: make lane, make signoff, the blocks run below and .ci/run write the clone's commit
# (git rev-parse HEAD, taken before the run, with " with uncommitted changes" where git status lists any)
# into the run's folder as `commit` once the run has ended. signoff empties a run's folder when a run
# starts, so a later run of the same bench leaves no commit there. TREE_COMMIT sets $commit in a recipe.
TREE_COMMIT = commit="$$(git rev-parse HEAD)"; [ -z "$$(git status --porcelain)" ] || commit="$$commit with uncommitted changes"
# a run's commit as a title gives it (12 digits), from the file `commit` of the run's folder, which holds the
# bench's folder $(1) as spec/BENCH/CORNER
commit_of = $(shell sed -E 's/^([0-9a-f]{12})[0-9a-f]{28}/\1/' $(patsubst %/spec/$(2)/$(CORNER),%,$(1))/commit 2>/dev/null)
# the worktree's commit as a title gives it (make layout draws the GDS from the tree as it is)
TREE_SHORT = $(shell git rev-parse --short=12 HEAD)$(if $(shell git status --porcelain), with uncommitted changes)
LANE_RUN_DIR = build/signoff/celsi.sim.lane
SIM = $(LANE_RUN_DIR)/spec/lane/$(CORNER)
# the run that the plots name: make lane's, its commit from the run's folder (SIM is its spec/lane/CORNER);
# make plots SIM=<a lane run folder> RUN="<its command> at commit <its commit>" plots another run
RUN = make lane (signoff sim signoff/celsi.toml lane --corner $(CORNER)) at commit $(call commit_of,$(SIM),lane)
BLOCKS = $(SIM)/blocks
# the blocks run that the margin plots name (signoff sim signoff/celsi.toml blocks --corner $(CORNER), made by
# the rule of BLOCKS_PARAMS below, which writes its commit), and the folder of the transistor-lane points
# beside them
MARGIN_BLOCKS = build/signoff/celsi.sim.blocks/spec/blocks/$(CORNER)
MARGIN_POINTS = build/margins
MARGIN_RUN = signoff sim signoff/celsi.toml blocks --corner $(CORNER) at commit $(call commit_of,$(MARGIN_BLOCKS),blocks)

.PHONY: setup check-tools layout lane test plots margins margin-points lane-standins signoff lock flow flow16 datasheet train-sweep trim-settings lane-repair

# The training sweep: its parameter file, cases, jobs and spread (celsi/train_sweep.py has the defaults'
# sources: the offset run's sigma, the skew's stated allowance).
BLOCKS_PARAMS = build/signoff/celsi.sim.blocks/spec/blocks/$(CORNER)/params.json
PARAMS ?= $(BLOCKS_PARAMS)
CASES ?= 200
JOBS ?= 3
FIRST_SEED ?= 1
OFFSET_SIGMA_MV ?= 5.00
SKEW_SIGMA_PS ?= 12
SWEEP_OUT ?= build/train_sweep

# Tools that the project needs and does not install itself: ngspice, signoff, Icarus, the kit, and the
# OpenROAD flow scripts (FLOW_HOME) with openroad and yosys for the logic's flow.
check-tools:
	@for tool in ngspice signoff iverilog vvp openroad yosys; do \
	  command -v $$tool >/dev/null || { echo "setup: $$tool is not on PATH"; exit 1; }; done
	@[ -n "$$PDK_ROOT" ] && [ -f "$$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" ] || \
	  { echo "setup: PDK_ROOT has no sky130A kit (libs.tech/combined/sky130.lib.spice)"; exit 1; }
	@$(KLAYOUT_PYTHON) -c "import klayout.db" 2>/dev/null || { echo "setup: $(KLAYOUT_PYTHON) has no klayout module"; exit 1; }
	@[ -n "$$FLOW_HOME" ] && [ -f "$$FLOW_HOME/Makefile" ] && [ -d "$$FLOW_HOME/platforms/sky130hd" ] || \
	  { echo "setup: FLOW_HOME has no OpenROAD flow scripts with the sky130hd platform"; exit 1; }
	@echo "setup: $$(ngspice --version 2>/dev/null | grep -m1 -o 'ngspice-[0-9]*'), signoff, $$(iverilog -V 2>/dev/null | head -1 | cut -d' ' -f1-4), sky130A under PDK_ROOT"

setup: check-tools
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

lock:
	rsync -rl --exclude pending ../shared/lock/ .

flow:
	$(PYTHON) -m celsi.flow

flow16:
	$(PYTHON) -m celsi.flow --top celsi16_logic

.PHONY: synth lint
SYNTH_TOP ?= celsi16_logic
SYNTH_OUT = $(if $(filter celsi_logic,$(SYNTH_TOP)),build/synth_byte,build/synth)
synth:
	TMPDIR=/tmp $(PYTHON) -m celsi.synth --top $(SYNTH_TOP) --out $(SYNTH_OUT)

lint:
	flow/lint.sh

RUN_DIR ?= build/signoff
datasheet:
	$(PYTHON) -m celsi.datasheet $(RUN_DIR)/celsi README.md --drawn $(RUN_DIR)/rx_fe --sheet docs/datasheet.md

layout:
	$(KLAYOUT_PYTHON) layout/rx_fe.py $(GDS)

lane: setup layout
	@mkdir -p build
	$(TREE_COMMIT); status=0; \
	signoff sim signoff/celsi.toml lane --corner $(CORNER) | tee build/lane.$(CORNER).txt || status=$$?; \
	[ ! -d $(LANE_RUN_DIR) ] || echo "$$commit" > $(LANE_RUN_DIR)/commit; \
	exit $$status
	@grep -E '^(bit_errors|bits_checked|trim_code|sample_offset_ps) = ' $(SIM)/command.log

test: setup
	$(PYTHON) -m pytest -q tests

plots: layout
	$(PYTHON) -m layout.plot $(GDS) docs/img/rx_fe_layout.png --run "make layout (layout/rx_fe.py $(GDS)) at commit $(TREE_SHORT)"
	$(PYTHON) -m celsi.plots --lane $(SIM) --blocks $(BLOCKS) --corner $(CORNER) --out docs/img --run "$(RUN)"

margins:
	$(PYTHON) -m celsi.margins plot --blocks $(MARGIN_BLOCKS) --points $(MARGIN_POINTS) --out docs/img --run "$(MARGIN_RUN)"

margin-points:
	$(PYTHON) -m celsi.margins points --blocks $(MARGIN_BLOCKS) --out $(MARGIN_POINTS)

$(BLOCKS_PARAMS):
	$(MAKE) layout
	$(TREE_COMMIT); status=0; \
	CELSI_BLOCK_WORKERS=$(JOBS) signoff sim signoff/celsi.toml blocks --corner $(CORNER) || status=$$?; \
	[ ! -d build/signoff/celsi.sim.blocks ] || echo "$$commit" > build/signoff/celsi.sim.blocks/commit; \
	exit $$status

# The trim at every setting: the bench's folder gives the corner's header and netlist (signoff's inputs).
TRIM_CORNER ?= ss_125C_1v71
TRIM_SIM = build/signoff/celsi.sim.trim/spec/trim/$(TRIM_CORNER)
TRIM_SETTINGS_OUT = build/trim_settings
trim-settings: setup layout
	[ -f $(TRIM_SIM)/header.spice ] && [ -f $(TRIM_SIM)/cells.spice ] || \
	  signoff sim signoff/celsi.toml trim --corner $(TRIM_CORNER)
	rm -rf $(TRIM_SETTINGS_OUT); mkdir -p $(TRIM_SETTINGS_OUT)
	read -r vdd vtt < <($(PYTHON) -c "from celsi import ngspice; c = ngspice.CORNERS['$(TRIM_CORNER)']; print(c.vdd, c.vtt)"); \
	SIGNOFF_DIR=$(abspath $(TRIM_SETTINGS_OUT)) SIGNOFF_HEADER=$(abspath $(TRIM_SIM))/header.spice \
	SIGNOFF_NETLIST=$(abspath $(TRIM_SIM))/cells.spice SIGNOFF_CORNER=$(TRIM_CORNER) SIGNOFF_VDD=$$vdd SIGNOFF_VTT=$$vtt \
	  $(PYTHON) -m celsi.trim --bench --all-settings | tee $(TRIM_SETTINGS_OUT).txt

# The repaired byte on transistors: a signoff sim folder gives the corner's header and netlist (signoff's
# inputs; the blocks bench's and the lane's netlists hold every leaf cell, the trim's does not), the run
# two lane parts side by side after its block runs, two at a time (CELSI_LANE_BLOCK_WORKERS).
LANE_REPAIR_DEAD ?= 3
LANE_REPAIR_CORNER = tt_025C_1v80
LANE_REPAIR_SIM ?= build/signoff/celsi.sim.blocks/spec/blocks/$(LANE_REPAIR_CORNER)
LANE_REPAIR_OUT = build/lane_repair
lane-repair: setup layout
	[ -f $(LANE_REPAIR_SIM)/header.spice ] && [ -f $(LANE_REPAIR_SIM)/cells.spice ] || \
	  CELSI_BLOCK_WORKERS=2 CELSI_BLOCK_IDLE_WORKERS=0 signoff sim signoff/celsi.toml blocks --corner $(LANE_REPAIR_CORNER)
	rm -rf $(LANE_REPAIR_OUT); mkdir -p $(LANE_REPAIR_OUT)
	read -r vdd vtt < <($(PYTHON) -c "from celsi import ngspice; c = ngspice.CORNERS['$(LANE_REPAIR_CORNER)']; print(c.vdd, c.vtt)"); \
	SIGNOFF_DIR=$(abspath $(LANE_REPAIR_OUT)) SIGNOFF_HEADER=$(abspath $(LANE_REPAIR_SIM))/header.spice \
	SIGNOFF_NETLIST=$(abspath $(LANE_REPAIR_SIM))/cells.spice SIGNOFF_CORNER=$(LANE_REPAIR_CORNER) SIGNOFF_VDD=$$vdd SIGNOFF_VTT=$$vtt \
	CELSI_LANE_BLOCK_WORKERS=2 CELSI_BLOCK_IDLE_WORKERS=0 \
	  $(PYTHON) -m celsi.lane_repair --dead $(LANE_REPAIR_DEAD) 2>&1 | tee $(LANE_REPAIR_OUT).txt

train-sweep: setup $(PARAMS)
	@mkdir -p build
	TMPDIR=/tmp $(PYTHON) -u -m celsi.train_sweep --params $(PARAMS) --out $(SWEEP_OUT) --cases $(CASES) \
	  --jobs $(JOBS) --first-seed $(FIRST_SEED) --offset-sigma-mv $(OFFSET_SIGMA_MV) \
	  --skew-sigma-ps $(SKEW_SIGMA_PS) | tee $(SWEEP_OUT).log

.PHONY: logic-phases
logic-phases:
	@mkdir -p build/logic_phases
	SIGNOFF_DIR=$(abspath build/logic_phases) LOGIC_PHASES=4 LOGIC_JOBS=$(JOBS) $(PYTHON) -m celsi.logic_bench | tee build/logic_phases.txt

lane-standins:
	$(PYTHON) -m celsi.lane --standins --trim 16 --vref 32 --header $(SIM)/header.spice --out build/lane/standins

# CI's slots and thread counts (.ci/run, README "CI: the schedule and each bench's time"; tests/test_ci.py
# holds the two equal)
CELSI_THREADS = CELSI_LANE_BLOCK_WORKERS=2 CELSI_BLOCK_WORKERS=2 CELSI_BLOCK_IDLE_WORKERS=4 CELSI_TRIM_WORKERS=2 LOGIC_JOBS=2 LOGIC_IDLE_JOBS=2 FLOW_CORES=8
CELSI_SLOTS = 3
RX_FE_SLOTS = 1
signoff: layout
	$(TREE_COMMIT); status=0; \
	signoff run -j $(RX_FE_SLOTS) signoff/rx_fe.toml || status=1; \
	[ ! -d build/signoff/rx_fe ] || echo "$$commit" > build/signoff/rx_fe/commit; \
	env $(CELSI_THREADS) signoff run -j $(CELSI_SLOTS) signoff/celsi.toml || status=1; \
	[ ! -d build/signoff/celsi ] || echo "$$commit" > build/signoff/celsi/commit; \
	exit $$status
