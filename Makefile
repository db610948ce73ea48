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

.PHONY: all deps test check loop loop-lag pfd-ss signoff clean

all: $(BIN)/loop_meas $(BIN)/meas_tests $(BIN)/maadll_bench

$(BIN)/loop_meas: meas/loop_meas.cpp $(MEAS_SOURCES) $(MEAS_HEADERS)
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -Imeas -o $@ meas/loop_meas.cpp $(MEAS_SOURCES)

$(BIN)/maadll_bench: $(BENCH_SOURCES) $(BENCH_HEADERS)
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -Imeas -Imodel -o $@ $(BENCH_SOURCES)

TEST_SOURCES := $(wildcard tests/*.cpp) $(filter-out meas/maadll_bench.cpp,$(BENCH_SOURCES))

$(BIN)/meas_tests: $(TEST_SOURCES) $(BENCH_HEADERS) $(wildcard tests/*.hpp)
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -Imeas -Imodel -Itests -o $@ $(TEST_SOURCES)

deps:
	bash scripts/install_deps.sh

test: all
	@mkdir -p $(BIN)/../tests
	$(BIN)/meas_tests $(BIN)/../tests

# Typical closed loop on transistors, with its lock-transient plot. signoff sim exits non-zero while the
# bench's model rows are open, so its status is ignored here; the plot step fails if the run left no data.
loop: deps all
	-signoff sim $(CONFIG) loop --corner tt
	sh doc/plots/lock_transient.sh $(BUILD)/signoff/maadll.sim.loop/spec/loop/tt doc/plots/lock_transient.png

# Lagging start kept as a recorded run (the line runs off toward two periods)
loop-lag: all
	signoff sim $(CONFIG) loop_lag --corner tt

# PFD at the slow corner, offsets 0 and +-0.1 ns
pfd-ss:
	signoff sim $(CONFIG) pfd --corner ss

signoff: all
	signoff run $(CONFIG)

# Everything CI runs: unit tests, then signoff on every configuration, then the open items
check: deps test
	@status=0; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  signoff run $$config || status=1; \
	done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf $(BUILD)
