# hakdropsizer: the embedded sky130 target by default; SPEC=specs/NAME.tcl for another
SPEC ?=
NAME := dldo_sky130
BUILD := build/$(NAME)
TOOL := bin/hakdropsizer
SIZING_SOURCES := $(addprefix lib/hakdropsizer/,target.tcl ngspice.tcl stats.tcl circuit.tcl comparator.tcl switches.tcl predictor.tcl) \
	kits/sky130.tcl specs/dldo_sky130.tcl

.PHONY: all size predict views layout models check-centroid check-sizing test tests signoff clean

all: layout predict models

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

# The model check of every device size in the netlists, without ng_nomodcheck
models: views
	$(TOOL) models $(SPEC)

check-centroid:
	$(TOOL) centroid $(SPEC)

check-sizing:
	$(TOOL) sizing-test $(SPEC)

tests:
	tclsh tests/all.tcl

signoff:
	signoff run signoff/$(NAME).toml

# All that CI runs: the reference run, the build (whose committed views must
# come out unchanged), then our tests beside the sign-off, and the open
# items. Each part's CPU and wall time and share of the cores are printed,
# the CPU in seconds and in reference runs. The tests run at a lower
# priority, so that they take the cores that the sign-off leaves idle (its
# last benches run one or a few at a time) without slowing its runs, and
# their output is printed whole when they end.
test:
	@tests/cost --start
	@rm -f build/reference_cpu_s build/tests.out build/tests.status
	tests/cost reference $(TOOL) reference
	tests/cost build $(MAKE) all
	@if git rev-parse --git-dir >/dev/null 2>&1; then \
		git diff --exit-code --stat -- sky130 || { echo "the committed views under sky130/ differ from the built ones"; exit 1; }; \
	fi
	@echo "tests beside the sign-off; the tests' output follows when they end"
	@( nice -n 10 tests/cost tests $(MAKE) --no-print-directory tests > build/tests.out 2>&1; \
		echo $$? > build/tests.status; cat build/tests.out ) & \
	status=0; tests/cost signoff $(MAKE) --no-print-directory signoff || status=$$?; \
	wait; \
	[ "$$(cat build/tests.status 2>/dev/null)" = 0 ] || { echo "the tests failed or did not end"; status=1; }; \
	exit $$status
	@tests/cost --total
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^$$'

clean:
	rm -rf build
