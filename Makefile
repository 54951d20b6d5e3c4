# =============================================================================
# Makefile  build, benches and tests of viera-pipe
# =============================================================================

ROOT    := $(CURDIR)
BUILD   := build
CONFIG  := signoff/adc.toml
CORNER  ?= tt
PYTHON  ?= python3
LOGIC   := $(BUILD)/logic/adc_logic.so
SETUP   := $(BUILD)/.setup

export TMPDIR ?= /tmp

.PHONY: all setup logic reduced pytest ramp bench block speed speed_check signoff test clean

all: logic

# -----------------------------------------------------------------------------
# Set-up and build
# -----------------------------------------------------------------------------

setup: $(SETUP)

$(SETUP): requirements.txt
	mkdir -p $(BUILD)
	PIP_NO_CACHE_DIR=1 $(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

logic: $(LOGIC)

# vlnggen names its library after a .v source only, so an .sv source
# comes out as '.so' and is renamed here.
$(LOGIC): rtl/adc_logic.sv
	rm -rf $(BUILD)/logic
	mkdir -p $(BUILD)/logic
	cd $(BUILD)/logic && ngspice vlnggen $(ROOT)/rtl/adc_logic.sv > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	test -f $(BUILD)/logic/.so || { cat $(BUILD)/logic/vlnggen.log; exit 1; }
	mv $(BUILD)/logic/.so $@

# -----------------------------------------------------------------------------
# Benches
# -----------------------------------------------------------------------------

# signoff/adc.toml carries the stage's layout key, so every converter bench
# needs the GDS. Its benches simulate the stage's extraction with the fingers
# of each transistor joined into one device with m (layout/reduce.py). The
# ramp bench runs the model after the transistors, so the model is built too.
REDUCED   := $(BUILD)/reduced/stage.spice
CONVERTER := $(SETUP) $(LOGIC) layout reduced model_build

reduced: layout
	signoff extract signoff/stage.toml stage > $(BUILD)/extract.log 2>&1 || { cat $(BUILD)/extract.log; exit 1; }
	mkdir -p $(BUILD)/reduced
	$(PYTHON) layout/reduce.py $(BUILD)/extracted/stage.spice $(REDUCED)

# signoff sim exits non-zero while rows of the ramp bench are pending, so
# ramp checks the codes table instead of that status.
RAMP_RUNS = $(BUILD)/ramp/spec/ramp

ramp: $(CONVERTER)
	@echo "ramp: whole converter at $(CORNER), 10 MHz and 20 MHz side by side, about an hour"
	-signoff sim $(CONFIG) ramp --corner $(CORNER) --out $(BUILD)/ramp > $(BUILD)/ramp.log 2>&1
	$(PYTHON) -m measure.plot_ramp $(RAMP_RUNS)/$(CORNER)/codes.txt $(BUILD)/ramp_$(CORNER).png
	@grep -E "^ramp |^row " $(BUILD)/ramp.log
	@echo "ramp: codes against input in $(BUILD)/ramp_$(CORNER).png, log in $(BUILD)/ramp.log"

bench: $(CONVERTER)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# -----------------------------------------------------------------------------
# Simulation cost
# -----------------------------------------------------------------------------
# speed is a benchmark, not a test: a slice of the ramp deck at tt (power-on,
# wake-up and ten conversions, 28 clock cycles) at 10 MHz and at 20 MHz.
# speed_check runs a 20-sample slice at 10 MHz, tt and ss_hot, with the
# deck's settings and again at reltol 1e-4 and trtol 1, and compares
# every stage's residue at the end of amplification. signoff sim exits non-zero
# while rows are open, so its status is ignored here and the records are
# checked instead.
SLICE_RUNS = $(BUILD)/speed/spec/ramp
CHECK_RUNS = $(BUILD)/speed_check

speed: $(CONVERTER)
	@echo "speed: two ramp slices at tt, about 10 CPU minutes"
	-signoff sim $(CONFIG) ramp --corner tt --at samples=10 --out $(BUILD)/speed > $(BUILD)/speed.log 2>&1
	@for run in $(SLICE_RUNS)/*/; do echo "$$run"; $(PYTHON) -m measure.speed cost $$run || exit 1; done

speed_check: $(CONVERTER)
	@echo "speed_check: four ramp slices at 10 MHz, tt and ss_hot, about an hour on four cores"
	-signoff sim $(CONFIG) ramp --corner tt,ss_hot --at samples=20 --at fclk=1e7 \
	    --out $(CHECK_RUNS)/deck > $(BUILD)/speed_check_deck.log 2>&1 & \
	signoff sim $(CONFIG) ramp --corner tt,ss_hot --at samples=20 --at fclk=1e7 \
	    --at reltol_tran=1e-4 --at trtol_tran=1 --out $(CHECK_RUNS)/tight > $(BUILD)/speed_check_tight.log 2>&1; \
	wait
	@for corner in tt ss_hot; do \
	    run=$$(ls -d $(CHECK_RUNS)/deck/spec/ramp/$${corner}_fclk_*/); \
	    tight=$$(ls -d $(CHECK_RUNS)/tight/spec/ramp/$${corner}_fclk_*/); \
	    echo "$$corner: deck settings, then reltol 1e-4 and trtol 1"; \
	    $(PYTHON) -m measure.speed cost $$run || exit 1; \
	    $(PYTHON) -m measure.speed cost $$tight || exit 1; \
	    $(PYTHON) -m measure.speed compare $$run $$tight || exit 1; \
	done

# -----------------------------------------------------------------------------
# Tests
# -----------------------------------------------------------------------------

pytest: $(SETUP) $(LOGIC)
	$(PYTHON) -m pytest -q tests

# The block and stage configurations run first, side by side on half the
# cores each, and the converter's alone after them on every core, so that no
# more ngspice runs share the machine than it has cores. Each log is printed
# once all have finished.
CORES := $(shell nproc)
HALF  := $(shell echo $$(( ($(CORES) + 1) / 2 )))

signoff: $(LOGIC) model_build layout reduced
	@status=0; \
	signoff run signoff/stage.toml -j $(HALF) > $(BUILD)/signoff_stage.log 2>&1 & stage=$$!; \
	signoff run signoff/blocks.toml -j $(HALF) > $(BUILD)/signoff_blocks.log 2>&1 & blocks=$$!; \
	wait $$stage || status=1; wait $$blocks || status=1; \
	signoff run signoff/adc.toml -j $(CORES) > $(BUILD)/signoff_adc.log 2>&1 || status=1; \
	for name in stage blocks adc; do \
	    echo "=== signoff run signoff/$$name.toml"; cat $(BUILD)/signoff_$$name.log; \
	done; \
	echo "=== results of signoff/adc.toml"; \
	$(PYTHON) -m measure.results_table $(BUILD)/signoff/adc $(BUILD)/signoff/blocks $(BUILD)/signoff/stage || status=1; \
	exit $$status

test: $(SETUP) $(LOGIC) model_build pytest signoff

clean:
	rm -rf $(BUILD)

# -----------------------------------------------------------------------------
# Block benches
# -----------------------------------------------------------------------------

BLOCKS    := signoff/blocks.toml
CROSSINGS := benches/blocks/crossings.toml
CROSSING_BENCHES := opamp_ac bootswitch_ron mdac_switches comparator_dec \
                    ladder_step bias_wake bias_split_zout phasegen_timing
CROSSING_CORNERS := ss_cold_typ,ss_hot_typ,ff_hot_low,ff_cold_high,ss_cold_bcs,ss_hot_bcs,ff_hot_wcs

.PHONY: crossings mismatch_ramp ramp_crossings

block:
	signoff sim $(BLOCKS) $(BENCH) --corner $(CORNER) --out $(BUILD)/block/$(BENCH)_$(CORNER)

# Mismatch rows are left out here, so that each bench runs once a corner.
crossings:
	signoff sim $(CROSSINGS) $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
	    --samples 0 -j 2 --out $(BUILD)/crossings

# -----------------------------------------------------------------------------
# Converter with mismatch
# -----------------------------------------------------------------------------
# The ramp rows hold no samples of their own, so the tt ramp runs once
# without mismatch and then with seeds 1 and 2. fclk is pinned to 10 MHz so
# that the 20 MHz row adds no run of its own.

# signoff sim exits non-zero while rows of the ramp bench are pending, so
# these targets check that every run wrote its codes instead of that status,
# with ramp_codes (target, run folder), and print the ramp figures.
define ramp_codes
@for run in $(2)/*/; do \
    test -s $$run/codes.txt || { echo "$(1): no codes in $$run, see $(BUILD)/$(1).log"; exit 1; }; \
done
@grep -E "^ramp |^row " $(BUILD)/$(1).log
endef

MISMATCH_RUNS = $(BUILD)/mismatch_ramp/spec/ramp

mismatch_ramp: $(CONVERTER)
	@echo "mismatch_ramp: three tt ramps, two at a time, about two hours on two cores"
	-signoff sim $(CONFIG) ramp --corner tt --samples 2 --at fclk=1e7 -j 2 \
	    --out $(BUILD)/mismatch_ramp > $(BUILD)/mismatch_ramp.log 2>&1
	$(call ramp_codes,mismatch_ramp,$(MISMATCH_RUNS))

# ramp_crossings runs the ramp once at 10 MHz at ss_cold_bcs and
# ff_hot_wcs, the two side by side.
CROSSING_RUNS = $(BUILD)/ramp_crossings/spec/ramp

ramp_crossings: $(CONVERTER)
	@echo "ramp_crossings: two ramps side by side, about an hour"
	-signoff sim benches/ramp_crossings.toml ramp --corner ss_cold_bcs,ff_hot_wcs --at fclk=1e7 -j 2 \
	    --out $(BUILD)/ramp_crossings > $(BUILD)/ramp_crossings.log 2>&1
	$(call ramp_codes,ramp_crossings,$(CROSSING_RUNS))

# -----------------------------------------------------------------------------
# Stage layout
# -----------------------------------------------------------------------------
# layout writes build/gds/stage.gds and build/gds/mdac_array.gds, and
# layout_png the two pictures in doc/. stage_signoff needs the GDS, so it
# builds it first.

GDS := $(BUILD)/gds

.PHONY: layout layout_png stage_signoff

layout: $(SETUP)
	$(PYTHON) layout/stage.py $(GDS)

layout_png: layout
	$(PYTHON) layout/plot.py $(GDS) doc

stage_signoff: layout
	signoff run signoff/stage.toml

# -----------------------------------------------------------------------------
# Model and logic
# -----------------------------------------------------------------------------
# The model and the logic benches build into build/model, because the rule of
# the d_cosim library empties build/logic. model_build is the record
# testbench, built by Verilator (model_icarus: the same for vvp).
# logic_bench runs the self-checking bench in Icarus on the ideal parameters
# and prints failures on its last line. wake_edges
# runs the wake bench at the four corners and counts CLKD edges from PDS
# release to settled codes.

MODEL_BUILD   := $(BUILD)/model
MODEL         := $(MODEL_BUILD)/adc_model
MODEL_VVP     := $(MODEL_BUILD)/adc_model.vvp
LOGIC_BENCH   := $(MODEL_BUILD)/logic_bench.vvp
RESET_BENCH   := $(MODEL_BUILD)/reset_bench.vvp
MODEL_SOURCES := model/model_text.sv rtl/adc_logic.sv model/adc_model.sv
VERILATE      := verilator --binary --timing --sched-zero-delay --quiet-build
WAKE_RUNS     := $(BUILD)/wake_edges
WAKE_CORNERS  := tt ss_cold ss_hot ff_hot

.PHONY: model_build model_icarus logic_bench logic_reset wake_edges

model_build: $(MODEL)

model_icarus: $(MODEL_VVP)

$(MODEL): $(MODEL_SOURCES) model/model_tb.sv
	rm -rf $(MODEL_BUILD)/record
	mkdir -p $(MODEL_BUILD)/record
	$(VERILATE) --top-module model_tb -Mdir $(MODEL_BUILD)/record -o adc_model $^ \
	    > $(MODEL_BUILD)/record.log 2>&1 || { cat $(MODEL_BUILD)/record.log; exit 1; }
	mv $(MODEL_BUILD)/record/adc_model $@

$(MODEL_VVP): $(MODEL_SOURCES) model/model_tb.sv
	mkdir -p $(MODEL_BUILD)
	iverilog -g2012 -o $@ $^ > $(MODEL_BUILD)/record_icarus.log 2>&1 || { cat $(MODEL_BUILD)/record_icarus.log; exit 1; }

logic_bench: $(LOGIC_BENCH)
	@vvp -n $(LOGIC_BENCH) +params=benches/logic/ideal.params +seed=1

$(LOGIC_BENCH): $(MODEL_SOURCES) benches/logic/logic_bench.sv
	mkdir -p $(MODEL_BUILD)
	iverilog -g2012 -o $@ $^ > $(MODEL_BUILD)/logic_bench.log 2>&1 || { cat $(MODEL_BUILD)/logic_bench.log; exit 1; }

# Icarus compiles rtl/adc_logic.sv as it stands, so a construct that it
# cannot read fails this target.
logic_reset: $(RESET_BENCH)
	@vvp -n $(RESET_BENCH)

$(RESET_BENCH): rtl/adc_logic.sv benches/logic/reset_bench.sv
	mkdir -p $(MODEL_BUILD)
	iverilog -g2012 -o $@ $^ > $(MODEL_BUILD)/reset_bench.log 2>&1 || { cat $(MODEL_BUILD)/reset_bench.log; exit 1; }

wake_edges: $(CONVERTER)
	@echo "wake_edges: the wake bench at four corners, two at a time, about 20 CPU minutes"
	signoff sim $(CONFIG) wake --corner $$(echo $(WAKE_CORNERS) | tr ' ' ,) -j 2 \
	    --out $(WAKE_RUNS) > $(BUILD)/wake_edges.log 2>&1 || { cat $(BUILD)/wake_edges.log; exit 1; }
	$(PYTHON) -m measure.wake_edges $(addprefix $(WAKE_RUNS)/spec/wake/,$(WAKE_CORNERS))

# -----------------------------------------------------------------------------
# Model runs and the logic's flow
# -----------------------------------------------------------------------------
# model runs the model bench of signoff/adc.toml at one corner and prints
# the figures and parameters of mismatch seed SEED. signoff sim draws no
# samples or two and more, so SEED = 1 runs seed 2 beside it, and SEED = 0
# is the run without mismatch. model_check is the planted circuit fault's own
# test: one model run at tt without mismatch, failing on any missing code.
SEED ?= 1
MODEL_RUNS = $(BUILD)/model_run
MODEL_SAMPLES = $(if $(filter 0,$(SEED)),0,$(if $(filter 1,$(SEED)),2,$(SEED)))

.PHONY: model model_check flow

model: $(CONVERTER)
	@echo "model: block simulations and a model run at $(CORNER) for $(MODEL_SAMPLES) samples, about 4 CPU minutes each"
	-signoff sim $(CONFIG) model --corner $(CORNER) --samples $(MODEL_SAMPLES) -j $(if $(filter 0,$(MODEL_SAMPLES)),1,$(MODEL_SAMPLES)) \
	    --out $(MODEL_RUNS) > $(BUILD)/model_run.log 2>&1
	@run=$$(grep -l "mismatch seed $(SEED)," $(MODEL_RUNS)/spec/model/*/command.log 2>/dev/null | head -n 1); \
	test -n "$$run" || { echo "model: no run of seed $(SEED), see $(BUILD)/model_run.log"; exit 1; }; \
	cat $$run; grep -E "^row " $(BUILD)/model_run.log || true

model_check: $(CONVERTER)
	-signoff sim $(CONFIG) model --corner tt --samples 0 --out $(BUILD)/model_check > $(BUILD)/model_check.log 2>&1
	@log=$(BUILD)/model_check/spec/model/tt/command.log; \
	codes=$$(sed -n 's/^missing_codes = //p' $$log 2>/dev/null); \
	test -n "$$codes" || { echo "model_check: the model run printed no missing_codes figure, see $$log"; exit 1; }; \
	if [ "$$codes" = 0 ]; then echo "model_check: every code present"; \
	else echo "model_check: $$codes codes missing"; exit 1; fi

flow:
	@flow/run.sh

# wake_pd_phase releases PD 1 ns before a CLK fall, where PDS falls after
# about 152 ns, and 1 ns after one, where it falls after about 250 ns, at tt,
# and prints each run's wake and VALID figures.
PHASE_RUNS = $(BUILD)/wake_pd_phase

.PHONY: wake_pd_phase

wake_pd_phase: $(CONVERTER)
	@echo "wake_pd_phase: two wake runs at tt side by side, about 5 CPU minutes each"
	-signoff sim $(CONFIG) wake --corner tt --at tsleep=1.999e-6,2.001e-6 -j 2 \
	    --out $(PHASE_RUNS) > $(BUILD)/wake_pd_phase.log 2>&1
	@grep -E "^wake " $(BUILD)/wake_pd_phase.log || { echo "wake_pd_phase: no wake figures, see $(BUILD)/wake_pd_phase.log"; exit 1; }
