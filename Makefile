# hakdropsizer: the embedded sky130 target by default; SPEC=specs/NAME.tcl for another
SPEC ?=
NAME := dldo_sky130
BUILD := build/$(NAME)
TOOL := bin/hakdropsizer
SIZING_SOURCES := $(addprefix lib/hakdropsizer/,target.tcl ngspice.tcl stats.tcl circuit.tcl comparator.tcl switches.tcl predictor.tcl) \
	kits/sky130.tcl specs/dldo_sky130.tcl $(wildcard sky130/dldo_switches_wiring.tcl)

.PHONY: all size predict views layout wiring models check-centroid check-sizing datasheet test tests signoff clean

all: layout wiring predict models

$(BUILD)/sizing.tcl: $(SIZING_SOURCES)
	$(TOOL) size $(SPEC)

size: $(BUILD)/sizing.tcl

$(BUILD)/prediction.rpt: $(BUILD)/sizing.tcl lib/hakdropsizer/predictor.tcl lib/hakdropsizer/outputmodel.tcl
	$(TOOL) predict $(SPEC)

predict: $(BUILD)/prediction.rpt

views: size
	$(TOOL) views $(SPEC)

layout: views
	$(TOOL) layout $(SPEC)

# The switch row's wiring measured on its layout, which the sizing reads;
# the committed file must come out of the build unchanged
wiring: layout
	$(TOOL) wiring $(SPEC)

# The model check of every device size in the netlists, without ng_nomodcheck
models: views
	$(TOOL) models $(SPEC)

check-centroid:
	$(TOOL) centroid $(SPEC)

check-sizing:
	$(TOOL) sizing-test $(SPEC)

tests:
	tclsh tests/all.tcl

# The datasheet from the tables of the CI run that tests/fixtures/datasheet
# keeps; the committed doc/datasheet.rst must be its output
DATASHEET_RUN := ci-2525cc8
DATASHEET_STRETCH := --stretch tests/fixtures/datasheet/stretch-2026-12-24 \
	--stretch-run "stretch run of 2026-12-24 (signoff sim -D stretch=all)"
datasheet:
	$(TOOL) datasheet --table tests/fixtures/datasheet/$(DATASHEET_RUN)/table.md \
		--values tests/fixtures/datasheet/$(DATASHEET_RUN)/values.csv \
		--prediction tests/fixtures/datasheet/$(DATASHEET_RUN)/prediction.rpt \
		--pending signoff/pending --config signoff/$(NAME).toml \
		--run "CI run of 2525cc8 (2026-12-24)" $(DATASHEET_STRETCH) -o doc/datasheet.rst

signoff:
	signoff run signoff/$(NAME).toml

# Whole-block runs held in memory at once. One run of the regulator holds
# about 1.9 GiB (2.15 GiB before its benches kept only the vectors they
# read), and eight sign-off runs with the test files beside them ran a
# 23.5 GiB machine out of memory, so the count of runs at once is set from
# the memory at 2.2 GiB a run: two for the tests, the rest for signoff run,
# and never more than the cores.
CORES := $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
RUNS_IN_MEMORY := $(shell awk '/^MemTotal:/ { printf "%d", $$2 / (2.2 * 1024 * 1024) }' /proc/meminfo)
TEST_RUNS := 2
SIGNOFF_JOBS := $(shell n=$$(( $(RUNS_IN_MEMORY) - $(TEST_RUNS) )); [ $$n -gt $(CORES) ] && n=$(CORES); [ $$n -lt 1 ] && n=1; echo $$n)

# All that CI runs: the reference run, the build (whose committed views must
# come out unchanged), then our tests beside the sign-off, and the open
# items. Each part's CPU and wall time and share of the cores are printed,
# the CPU in seconds and in reference runs, then the sign-off's stretches
# from its folders' file times and CI's wall time scaled to the slowest
# recorded reference runs. The tests run two files at a
# time with one ngspice run each, at a lower priority, so that they take
# the cores that the sign-off leaves idle (its last benches run one or a
# few at a time) without slowing its runs; their output is printed whole
# when they end.
test:
	@tests/cost --start
	@rm -f build/reference_cpu_s build/tests.out build/tests.status
	tests/cost reference $(TOOL) reference
	tests/cost build $(MAKE) all
	@if git rev-parse --git-dir >/dev/null 2>&1; then \
		git diff --exit-code --stat -- sky130 || { echo "the committed views under sky130/ differ from the built ones"; exit 1; }; \
	fi
	@echo "tests beside the sign-off ($(TEST_RUNS) test files of one run each, signoff run -j $(SIGNOFF_JOBS), $(CORES) cores, room for $(RUNS_IN_MEMORY) whole-block runs in memory); the tests' output follows when they end"
	@( HAKDROPSIZER_TEST_JOBS=$(TEST_RUNS) HAKDROPSIZER_JOBS=1 nice -n 10 tests/cost tests $(MAKE) --no-print-directory tests \
		> build/tests.out 2>&1; echo $$? > build/tests.status; cat build/tests.out ) & \
	status=0; tests/cost signoff signoff run -j $(SIGNOFF_JOBS) signoff/$(NAME).toml || status=$$?; \
	wait; \
	[ "$$(cat build/tests.status 2>/dev/null)" = 0 ] || { echo "the tests failed or did not end"; status=1; }; \
	exit $$status
	@tests/cost --total
	@echo "Stretches of the sign-off and the estimates at slower reference runs:"
	@$(TOOL) run-times $(SPEC)
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^$$'
	@echo "The datasheet from this run's tables against the committed one:"
	@$(TOOL) datasheet --table build/signoff/$(NAME)/spec/table.md --values build/signoff/$(NAME)/spec/values.csv \
		--prediction $(BUILD)/prediction.rpt --pending signoff/pending --config signoff/$(NAME).toml \
		--run "this CI run" $(DATASHEET_STRETCH) -o $(BUILD)/datasheet.rst
	@$(TOOL) datasheet-compare doc/datasheet.rst $(BUILD)/datasheet.rst

clean:
	rm -rf build
