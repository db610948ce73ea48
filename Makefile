# maadll build, tests and benches

CXX ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra -Werror
BUILD := build
BIN ?= $(BUILD)/bin
CONFIG := signoff/maadll.toml
MEAS_SOURCES := meas/waveform.cpp meas/edges.cpp
MEAS_HEADERS := meas/waveform.hpp meas/edges.hpp
BENCH_SOURCES := $(filter-out meas/loop_meas.cpp,$(wildcard meas/*.cpp model/*.cpp))
BENCH_HEADERS := $(wildcard meas/*.hpp model/*.hpp)
RTL := $(wildcard rtl/*.sv)

.PHONY: all deps test check loop loop-lag pfd-ss signoff clean

all: $(BIN)/loop_meas $(BIN)/meas_tests $(BIN)/maadll_bench

$(BIN)/loop_meas: meas/loop_meas.cpp $(MEAS_SOURCES) $(MEAS_HEADERS)
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -Imeas -o $@ meas/loop_meas.cpp $(MEAS_SOURCES)

# maadll_ctrl through Verilator, built next to BIN so that private builds keep their own copy. Only the
# controller adapter and the three benches that use it need the Verilated objects, and the test binary leaves
# those four files out.
VERILATOR ?= verilator
CTRL_DIR := $(BIN)/../ctrl_obj
CTRL_LIBS := $(CTRL_DIR)/libVmaadll_ctrl.a $(CTRL_DIR)/libverilated.a
VERILATED_SOURCES := model/ctrl_rtl.cpp model/model_bench.cpp model/logic_bench.cpp meas/trial_bench.cpp

$(CTRL_DIR)/libVmaadll_ctrl.a: $(RTL)
	@mkdir -p $(BIN)
	rm -rf $(CTRL_DIR)
	$(VERILATOR) --cc --build -j 2 --no-timing --top-module maadll_ctrl --Mdir $(CTRL_DIR) \
	  -MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O2 OPT_GLOBAL=-O2" $(RTL)

$(BIN)/maadll_bench: $(BENCH_SOURCES) $(BENCH_HEADERS) $(CTRL_DIR)/libVmaadll_ctrl.a
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -Imeas -Imodel -I$(CTRL_DIR) -isystem $$($(VERILATOR) --getenv VERILATOR_ROOT)/include \
	  -o $@ $(BENCH_SOURCES) $(CTRL_LIBS) -pthread

TEST_SOURCES := $(wildcard tests/*.cpp) $(filter-out meas/maadll_bench.cpp $(VERILATED_SOURCES),$(BENCH_SOURCES))

$(BIN)/meas_tests: $(TEST_SOURCES) $(BENCH_HEADERS) $(wildcard tests/*.hpp)
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -Imeas -Imodel -Itests -o $@ $(TEST_SOURCES) -pthread

deps:
	bash scripts/install_deps.sh

test: all ctrl-smoke
	@mkdir -p $(BIN)/../tests
	$(BIN)/meas_tests $(BIN)/../tests

# Directed checks of maadll_ctrl around a crude line model in Icarus, part of the unit tests. A build
# error, a run that stops early or a missing or non-zero failure count fails it.
SMOKE_DIR := $(BIN)/../smoke

.PHONY: ctrl-smoke
ctrl-smoke:
	@mkdir -p $(SMOKE_DIR)
	@rm -f $(SMOKE_DIR)/smoke.vvp $(SMOKE_DIR)/run.log
	@iverilog -g2012 -Wall -s reset_smoke_tb -o $(SMOKE_DIR)/smoke.vvp $(RTL) benches/logic/reset_smoke_tb.sv \
	  > $(SMOKE_DIR)/build.log 2>&1 || { cat $(SMOKE_DIR)/build.log; echo "FAIL: ctrl smoke bench did not build"; exit 1; }
	@vvp -n $(SMOKE_DIR)/smoke.vvp > $(SMOKE_DIR)/run.log 2>&1; status=$$?; \
	  grep -E '^(FAIL|FATAL|smoke_failures = )' $(SMOKE_DIR)/run.log; \
	  if [ $$status -ne 0 ]; then echo "FAIL: ctrl smoke bench exited with $$status"; exit 1; fi; \
	  grep -Eq '^smoke_failures = 0$$' $(SMOKE_DIR)/run.log || { echo "FAIL: ctrl smoke bench failures or no count"; exit 1; }

# The same directed checks as a signoff bench, for the logic fault: the failure count is the figure, so a
# run that ends with failures exits 0 and only a build error, a stopped run or a missing count fails it.
CTRL_BENCH_DIR := $(BIN)/../ctrl_bench

.PHONY: ctrl-bench
ctrl-bench:
	@mkdir -p $(CTRL_BENCH_DIR)
	@rm -f $(CTRL_BENCH_DIR)/smoke.vvp $(CTRL_BENCH_DIR)/run.log
	@iverilog -g2012 -Wall -s reset_smoke_tb -o $(CTRL_BENCH_DIR)/smoke.vvp $(RTL) benches/logic/reset_smoke_tb.sv \
	  > $(CTRL_BENCH_DIR)/build.log 2>&1 || { cat $(CTRL_BENCH_DIR)/build.log; echo "FAIL: ctrl bench did not build"; exit 1; }
	@vvp -n $(CTRL_BENCH_DIR)/smoke.vvp > $(CTRL_BENCH_DIR)/run.log 2>&1; status=$$?; \
	  grep -E '^(FAIL|FATAL)' $(CTRL_BENCH_DIR)/run.log; \
	  if [ $$status -ne 0 ]; then echo "FAIL: ctrl bench exited with $$status"; exit 1; fi; \
	  count=$$(sed -n 's/^smoke_failures = \([0-9][0-9]*\)$$/\1/p' $(CTRL_BENCH_DIR)/run.log); \
	  [ -n "$$count" ] || { echo "FAIL: ctrl bench printed no failure count"; exit 1; }; \
	  echo "failures = $$count"

# Typical closed loop on transistors, with its lock-transient plot. signoff sim exits non-zero when a row of
# the bench fails, so its status is ignored here; the plot step fails if the run left no data.
loop: deps all
	-signoff sim $(CONFIG) loop --corner tt -D bin=$(BIN)
	sh doc/plots/lock_transient.sh $(BUILD)/signoff/maadll.sim.loop/spec/loop/tt doc/plots/lock_transient.png

# Line started 0.1 ns long, a recorded run outside CI, with its own configuration and plot
loop-lag: deps all
	signoff sim benches/core/loop_lag.toml loop_lag --corner tt -D bin=$(BIN)
	sh doc/plots/lock_transient.sh $(BUILD)/signoff/loop_lag.sim.loop_lag/spec/loop_lag/tt doc/plots/lag_transient.png \
	  "maadll loop at 640 MHz started 0.1 ns long, typical corner (schematic)"

# Half-rate loop and clock gap at tt
.PHONY: loop-half loop-gap
loop-half: deps all
	signoff sim $(CONFIG) loop_half --corner tt -D bin=$(BIN)

loop-gap: deps all
	signoff sim $(CONFIG) loop_gap --corner tt -D bin=$(BIN)

# Band search on the whole core with every stretch run in full, a recorded run outside CI. Each corner's
# figures and per-run lines go to build/trial_full/CORNER.txt, and a corner that printed no calibrated
# figure fails the target.
TRIAL_CORNERS ?= tt
TRIAL_FULL_DIR := $(BUILD)/trial_full

.PHONY: trial-full
trial-full: all
	-signoff sim benches/core/trial_full.toml trial_full --corner $(TRIAL_CORNERS) --samples 0 -j 1 -D bin=$(BIN) \
	  --out $(TRIAL_FULL_DIR)
	@status=0; for corner in $$(echo $(TRIAL_CORNERS) | tr ',' ' '); do \
	  log=$(TRIAL_FULL_DIR)/spec/trial_full/$$corner/command.log; \
	  grep -E '^(trial bench:|run[0-9]+:|[a-z_]+ = )' $$log > $(TRIAL_FULL_DIR)/$$corner.txt 2>/dev/null; \
	  grep -Eq '^calibrated = [01]$$' $(TRIAL_FULL_DIR)/$$corner.txt || { echo "FAIL: no trial_full figures at $$corner"; status=1; }; \
	done; exit $$status

# Whole-core fine walk at tt and ss and the jitter estimate, recorded runs outside CI; the notes "Fine walk
# on the whole core" and "Random jitter estimate at the slow corner" hold their last figures. The whole-core
# walk cross-checks the code phases of the line and interpolator bench, which gives the fine rows in CI.
.PHONY: fine noise
fine: deps all
	signoff sim benches/core/fine.toml fine_core --corner tt,ss -D bin=$(BIN)

# Line and interpolator bench at tt alone, while working (CI runs it at every corner with its samples)
.PHONY: fine-bench
fine-bench: deps all
	signoff sim signoff/maadll.toml fine --corner tt --samples 0 -D bin=$(BIN)

# Line and interpolator bench at 320 MHz on the specification's corners, a recorded run outside CI: signoff
# judges its rows (SIGNOFF PARTIAL, since only the spec group runs), and the table and every figure are kept in
# build/signoff/fine_half/spec. The note "CI: what runs outside it" holds the last run's figures.
.PHONY: fine-half
fine-half: deps all
	signoff run benches/core/fine_half.toml --only spec -D bin=$(BIN)

# The cold slow crossing for the line and the fine path, and the band search, the fast input and the clock gap at ss
# and ff, a recorded run outside CI judged by signoff (note "CI: what runs outside it" holds the last figures)
.PHONY: sweeps
sweeps: deps all
	signoff run benches/core/sweeps.toml --only spec -D bin=$(BIN)

noise: deps all
	signoff sim benches/core/noise.toml noise --corner ss -D bin=$(BIN)

# PFD at the slow corner, offsets 0 and +-0.1 ns
pfd-ss:
	signoff sim $(CONFIG) pfd --corner ss

# Net charge a cycle behind the PFD at zero phase error, and bias_init's presets, at every corner and both ends
# of the temperature range: a recorded run outside CI, since no row reads these figures (note "Pump bench:
# its transients left CI" holds the last figures)
.PHONY: pump-transient
pump-transient:
	signoff sim $(CONFIG) pump_transient --corner tt,ss,ff --at temp=-40,85 --out $(BUILD)/pump_transient

signoff: all
	signoff run $(CONFIG)

# Everything CI runs: unit tests, then signoff on every configuration, then the open items. signoff already
# fills every core with benches and samples, so the line and fine benches run their decks one at a time (note
# "CI: what runs outside it").
check: deps test
	@status=0; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  MAADLL_WORKERS=1 signoff run $$config || status=1; \
	  echo "Bench wall times of $$config:"; \
	  bash scripts/bench_times.sh $(BUILD)/signoff/$$(basename $$config .toml) || status=1; \
	done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf $(BUILD)

# Drawn line and its first slice, and the datasheet's layout picture
GDS_DIR := $(BUILD)/gds
LAYER_PROPS := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

.PHONY: gds gds-png
gds:
	@python3 -c "import gdstk" 2>/dev/null || { echo "FAIL: gdstk is not installed (make deps)"; exit 1; }
	python3 layout/dll_line.py $(GDS_DIR) slice
	python3 layout/dll_line.py $(GDS_DIR) line

gds-png: gds
	klayout -zz -rd gds=$(GDS_DIR)/dll_slice.gds -rd png=doc/img/dll_slice_layout.png -rd lyp=$(LAYER_PROPS) \
	  -r doc/img/layout_png.py

# maadll_ctrl reset run in Icarus, both modes, with a divider stand-in that holds clk_logic in reset.
# It prints figure lines and failures only, and a build error, a failed run or a missing figure fails it.
RESET_DIR := $(BUILD)/reset

.PHONY: reset-bench
reset-bench:
	@mkdir -p $(RESET_DIR)
	@rm -f $(RESET_DIR)/reset_tb.vvp $(RESET_DIR)/run.log
	@iverilog -g2012 -Wall -s reset_tb -o $(RESET_DIR)/reset_tb.vvp $(RTL) benches/logic/reset_tb.sv \
	  > $(RESET_DIR)/build.log 2>&1 || { cat $(RESET_DIR)/build.log; echo "FAIL: reset bench did not build"; exit 1; }
	@vvp -n $(RESET_DIR)/reset_tb.vvp > $(RESET_DIR)/run.log 2>&1; status=$$?; \
	  grep -E '^(FAIL|FATAL|[a-z_]+ = )' $(RESET_DIR)/run.log; \
	  if [ $$status -ne 0 ]; then echo "FAIL: reset bench exited with $$status"; exit 1; fi; \
	  for figure in unknown_outputs release_ns; do \
	    grep -Eq "^$$figure = [0-9]" $(RESET_DIR)/run.log || { echo "FAIL: no $$figure"; exit 1; }; \
	  done
