# ============================================================================
# Makefile  build, simulate and sign off julquad
# ============================================================================

PDK_ROOT   ?= /opt/pdk
PDK        := ihp-sg13g2
VENV       ?= $(HOME)/.cache/julquad/venv
PYTHON     := $(VENV)/bin/python
XSCHEMRC   := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
MAGICRC    := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
CONFIGS    := $(wildcard signoff/*.toml)
LIMITS     := $(wildcard signoff/*.limits.toml)

CELLS      := bias bias_iq transconductor quad lo_buffer lo_quarter tia_opamp cmfb
NETLISTS   := $(CELLS:%=build/xschem/%.spice)
DRAWN      := quad lo_buffer tia_opamp cmfb
LAYOUTS    := $(DRAWN:%=build/layout/%.gds)
MERGED     := $(DRAWN:%=build/merged/%.spice)

export PDK_ROOT PDK

# Bench post scripts run as python3 under signoff, so the environment's
# interpreter goes first on the path.
export PATH := $(VENV)/bin:$(PATH)

.SECONDARY:

.PHONY: all setup sim iq-sim test pytest rules signoff cost gm-block lo-crossing quarter-crossing two-tone compression iq-seeds iq-mismatch crossings pictures curves iq-curves clean

all: $(NETLISTS) $(LAYOUTS) $(MERGED)

# ----------------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------------

setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

# ----------------------------------------------------------------------------
# Leaf cells
# ----------------------------------------------------------------------------
# xschem exits 1 with no netlist when HOME has no .xschem folder, and the
# memory undo keeps parallel runs apart.

build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(dir $@)) -N $(notdir $@) $< >$@.log 2>&1
	@test -s $@ || { cat $@.log; echo "xschem wrote no netlist for $<"; exit 1; }

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
# Each script runs in its own folder under build/layout and writes the GDS
# one level up.

build/layout/%.gds: layout/%.tcl | setup
	@rm -rf build/layout/$* && mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) \
	  $(abspath $<) </dev/null >../$*.log 2>&1
	@test -s $@ || { tail -20 build/layout/$*.log; echo "magic wrote no GDS for $*"; exit 1; }
	@if [ -f layout/$*_fix.py ]; then $(PYTHON) layout/$*_fix.py $@; fi

# Magic writes rppd without EXTBlock, which the op-amp's fix script adds.
build/layout/tia_opamp.gds: layout/tia_opamp_fix.py

# Magic gives one transistor a finger. The top level simulates each drawn
# block with its parallel fingers merged, which keeps the RF transients near
# the schematic's run time.
build/extracted/%.spice: build/layout/%.gds build/xschem/%.spice signoff/%.toml
	signoff extract signoff/$*.toml $* >build/layout/$*.extract.log 2>&1 || \
	  { tail -20 build/layout/$*.extract.log; exit 1; }
	@test -s $@ || { echo "signoff extract wrote no netlist for $*"; exit 1; }

build/merged/%.spice: build/extracted/%.spice julquad/merge.py | setup
	$(PYTHON) -m julquad.merge $< $@

# Pictures of the drawn blocks for the documents, committed
pictures: $(LAYOUTS) setup
	$(PYTHON) layout/snapshot.py --folder doc/layout $(LAYOUTS)

# Datasheet curves, committed, from a finished run that holds the model
# bench: make curves RUN=E2 FOLDER=build/signoff/julquad
FOLDER ?= build/signoff/julquad

curves: setup
	@test -n "$(RUN)" || { echo "name the run: make curves RUN=NAME"; exit 1; }
	$(PYTHON) -m julquad.datasheet $(FOLDER) --run $(RUN) --out doc/datasheet

# The quadrature mode's curves and both modes' compression, from a finished
# run of julquad_iq and a make compression: make iq-curves RUN=E9
IQ_FOLDER   ?= build/signoff/julquad_iq

iq-curves: setup
	@test -n "$(RUN)" || { echo "name the run: make iq-curves RUN=NAME"; exit 1; }
	$(PYTHON) -m julquad.iq_curves $(IQ_FOLDER) --compression $(COMPRESSION_OUT) --run $(RUN) \
	  --out doc/datasheet

# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

sim: all setup
	signoff sim signoff/julquad.toml conversion --corner tt

gm-block: all setup
	signoff sim signoff/julquad.toml gm_block --corner tt

lo-crossing: all setup
	signoff sim signoff/julquad.toml lo_crossing --corner tt

iq-sim: all setup
	signoff sim signoff/julquad_iq.toml iq_conversion --corner tt

quarter-crossing: all setup
	signoff sim signoff/julquad_iq.toml quarter_crossing --corner tt

# The three corners run side by side, for about 20 minutes.
two-tone: all setup
	signoff sim signoff/julquad.toml two_tone

# The quadrature three-phase of the whole mixer at 5 seeds and the three
# corners beside the nominal runs, about half an hour on 8 cores. It took
# 165 CPU-minutes before the model's block decks joined the bench, which
# add about 90 s of CPU to each run.
iq-seeds: all setup
	signoff sim signoff/seeds/iq_seeds.toml iq_conversion --out build/seeds

# I/Q path matching over 30 seeds at tt and slow_cold, with each block
# group's share, and the LO crossing over 30 seeds at the two fast corners,
# for about two hours on 2 cores. Each corner runs on its own, so that its
# time is printed, and the summary then reads every seed's record.
MISMATCH         := signoff/mismatch/iq_mismatch.toml
MISMATCH_CORNERS := tt slow_cold
MISMATCH_JOBS    ?= 2
MISMATCH_OUT     ?= build/mismatch

iq-mismatch: all setup
	@mkdir -p $(MISMATCH_OUT); rm -f $(MISMATCH_OUT)/iq_mismatch.rst; status=0; \
	for corner in $(MISMATCH_CORNERS); do \
	  start=$$(date +%s); \
	  signoff sim $(MISMATCH) iq_mismatch --corner $$corner -j $(MISMATCH_JOBS) \
	    --out $(MISMATCH_OUT)/iq_mismatch_$$corner >$(MISMATCH_OUT)/iq_mismatch_$$corner.log 2>&1 || status=1; \
	  echo "iq_mismatch at $$corner: $$(( $$(date +%s) - start )) s"; \
	  grep -E "^row|FAIL" $(MISMATCH_OUT)/iq_mismatch_$$corner.log; \
	done; \
	start=$$(date +%s); \
	signoff sim $(MISMATCH) quarter_crossing --corner fast_hot,fast_low -j $(MISMATCH_JOBS) \
	  --out $(MISMATCH_OUT)/quarter_crossing >$(MISMATCH_OUT)/quarter_crossing.log 2>&1 || status=1; \
	echo "quarter_crossing at fast_hot and fast_low: $$(( $$(date +%s) - start )) s"; \
	grep -E "^row|FAIL" $(MISMATCH_OUT)/quarter_crossing.log; \
	$(PYTHON) -m julquad.iq_mismatch summary $(MISMATCH_OUT) --configuration $(MISMATCH) || status=1; \
	exit $$status

# In-band 1 dB compression of one tone at a 3 MHz IF, and the interferer
# level 3 MHz above a small 1 MHz IF tone at which that tone loses 1 dB,
# both modes at the three corners. The four benches run side by side, each
# at its three corners with COMPRESSION_JOBS levels at a time.
COMPRESSION_JOBS ?= 1
COMPRESSION_OUT  ?= build/compression
COMPRESSION      := compression desense iq_compression iq_desense

compression: all setup
	@mkdir -p $(COMPRESSION_OUT); status=0; jobs=""; \
	for bench in $(COMPRESSION); do \
	  case $$bench in iq_*) configuration=signoff/julquad_iq.toml ;; *) configuration=signoff/julquad.toml ;; esac; \
	  COMPRESSION_JOBS=$(COMPRESSION_JOBS) signoff sim $$configuration $$bench -j 3 \
	    --out $(COMPRESSION_OUT)/$$bench >$(COMPRESSION_OUT)/$$bench.log 2>&1 & \
	  jobs="$$jobs $$!"; \
	done; \
	for job in $$jobs; do wait $$job || status=1; done; \
	for bench in $(COMPRESSION); do \
	  grep -E "FAIL|compression:" $(COMPRESSION_OUT)/$$bench.log; \
	  sed -nE "s/^($$bench [a-z_]+):.*(small_signal_gain_db=[^,]*).*(p1db_dbm=[^,]*).*/\1 \2 \3/p" \
	    $(COMPRESSION_OUT)/$$bench.log; \
	done; exit $$status

# Each block's shortest bench at the crossings of the specification's
# ranges, and at the three corners beside them, for both modes
CROSSING_BENCHES    := gm_block lo_crossing if_response offset loop startup
IQ_CROSSING_BENCHES := quarter_crossing iq_if_response iq_offset iq_loop iq_startup

crossings: all setup
	@mkdir -p build/crossings; status=0; \
	for bench in $(CROSSING_BENCHES); do \
	  signoff sim signoff/crossings/crossings.toml $$bench --out build/crossings/$$bench \
	    >build/crossings/$$bench.log 2>&1 || status=1; \
	  grep -E "^$$bench |^row|FAIL|range:" build/crossings/$$bench.log; \
	done; \
	for bench in $(IQ_CROSSING_BENCHES); do \
	  signoff sim signoff/crossings/crossings_iq.toml $$bench --out build/crossings/$$bench \
	    >build/crossings/$$bench.log 2>&1 || status=1; \
	  grep -E "^$$bench |^row|FAIL|range:" build/crossings/$$bench.log; \
	done; exit $$status

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: pytest rules signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

# LU.b and the wide-metal spacings, measured by the project on every drawn
# block
rules: $(LAYOUTS) setup
	$(PYTHON) -m julquad.rules $(LAYOUTS)

# The drawn blocks' configurations run beside the mixer's, each into its
# own log, which is printed once it has finished.
BLOCK_CONFIGS := $(filter-out signoff/julquad.toml $(LIMITS),$(CONFIGS))

signoff: all setup
	@mkdir -p build/logs; status=0; jobs=""; \
	for config in $(BLOCK_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config >build/logs/$$name.log 2>&1 & jobs="$$jobs $$!:$$name"; \
	done; \
	signoff run signoff/julquad.toml || status=1; \
	for job in $$jobs; do \
	  wait $${job%%:*} || status=1; \
	  echo; cat build/logs/$${job#*:}.log; \
	done; exit $$status

# Seconds of each bench in the finished sign-off runs of the configurations:
# the ngspice CPU that a command bench records, otherwise each run's wall
# time. signoff keeps its extraction folders beside them, which hold no run.
SIGNOFF_RUNS := $(foreach config,$(filter-out $(LIMITS),$(CONFIGS)),build/signoff/$(basename $(notdir $(config))))

cost: setup
	$(PYTHON) -m julquad.cost $(SIGNOFF_RUNS)

clean:
	rm -rf build
