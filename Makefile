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
# come out unchanged), our tests, the sign-off and the open items, each
# part's CPU time printed in seconds and in reference runs
test:
	@mkdir -p build
	@rm -f build/costs build/reference_cpu_s
	tests/cost reference $(TOOL) reference
	tests/cost build $(MAKE) all
	@if git rev-parse --git-dir >/dev/null 2>&1; then \
		git diff --exit-code --stat -- sky130 || { echo "the committed views under sky130/ differ from the built ones"; exit 1; }; \
	fi
	tests/cost tests $(MAKE) tests
	tests/cost signoff $(MAKE) signoff
	@tests/cost --total
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^$$'

clean:
	rm -rf build
