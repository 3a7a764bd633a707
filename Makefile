# ---------------------------------------------------------------------------
# Makefile    Filtamp build, conversion and tests
# ---------------------------------------------------------------------------
PYTHON  ?= python3
CEXT    ?= 3.5p
CODE    ?= 3
SIGNOFF ?= signoff
export PYTHONPATH := $(CURDIR)/py

.PHONY: all convert convert-check trim model-params test unit signoff pending crossings results clean

all: seq-vvp layout

include mk/seq.mk
include mk/layout.mk
include mk/flow.mk

# ---------------------------------------------------------------------------
# One conversion at typical on the extracted core
# ---------------------------------------------------------------------------
# Each value is joined to its option with =, so that a negative OFFSET is not
# read as an option.
# A trim file (TRIM=build/trim/trim.txt, from make trim) sets the code and the
# offset in place of CODE and OFFSET.
CONVERT_ARGS = --cext=$(CEXT) --code=$(CODE) $(if $(OFFSET),--offset=$(OFFSET)) $(if $(RLEAK),--rleak=$(RLEAK)) \
               $(if $(TRIM),--trim=$(TRIM))
CORE_SCHEMATIC := spice/filtamp_core.spice spice/delay_chain.spice spice/arbiter.spice spice/pin_gates.spice

convert: seq-vvp build/extracted/filtamp_core.spice
	$(PYTHON) -m filtamp.convert $(CONVERT_ARGS)

convert-check:
	@$(PYTHON) -m filtamp.convert $(CONVERT_ARGS) --check

build/extracted/filtamp_core.spice: build/gds/filtamp_core.gds $(CORE_SCHEMATIC) signoff/filtamp_core.toml
	$(SIGNOFF) extract signoff/filtamp_core.toml filtamp_core

# ---------------------------------------------------------------------------
# Production trim against the model
# ---------------------------------------------------------------------------
# The model's parameters at the typical corner come from the model bench's
# block benches. make model-params runs that bench alone, transistor
# conversions included, and a sign-off run leaves the same file.
MODEL_PARAMS ?= build/model-params/spec/model/typ/model.params

model-params: seq-vvp build/extracted/filtamp_core.spice
	$(SIGNOFF) sim signoff/filtamp.toml model --corner typ --out build/model-params

trim:
	@test -f $(MODEL_PARAMS) || { echo "error: $(MODEL_PARAMS) is missing; run make model-params" >&2; exit 1; }
	$(PYTHON) -m filtamp.production_trim --params $(MODEL_PARAMS) --out build/trim/trim.txt

# ---------------------------------------------------------------------------
# Long records by the model
# ---------------------------------------------------------------------------
# Model parameters of each process corner at the trim point (27 C, 1.2 V)
# and at both supply ends of its temperature, from the model bench's block
# benches alone. Such a run prints no figure, so signoff reports the model
# row as not measured and exits 1; the target is judged by the parameter
# files written instead. Each record is kept in doc/records with the
# command that made it, failures too.
MODEL_CORNERS := build/model-corners
MODEL_CORNER_RUNS := typ:vdd=1.08,1.2,1.32 slow:vdd=1.08,1.32 fast:vdd=1.08,1.32 \
                     slow-trim:temp=27:vdd=1.2 fast-trim:temp=27:vdd=1.2

.PHONY: model-corners linearity pin-leakage

model-corners: seq-vvp build/extracted/filtamp_core.spice
	@rm -rf $(MODEL_CORNERS); mkdir -p $(MODEL_CORNERS); \
	for run in $(MODEL_CORNER_RUNS); do \
	  name=$${run%%:*}; corner=$${name%-trim}; at=$$(echo $${run#*:} | sed 's/:/ --at /g'); \
	  { FILTAMP_PARAMS_ONLY=1 $(SIGNOFF) sim signoff/filtamp.toml model --corner $$corner --at $$at \
	      --out $(MODEL_CORNERS)/$$name > $(MODEL_CORNERS)/$$name.txt 2>&1; \
	    echo $$? > $(MODEL_CORNERS)/$$name.status; } & \
	done; wait; status=0; \
	for run in $(MODEL_CORNER_RUNS); do \
	  name=$${run%%:*}; cat $(MODEL_CORNERS)/$$name.txt; \
	  points=1; for setting in $$(echo $${run#*:} | tr ':' ' '); do \
	    points=$$((points * $$(echo $${setting#*=} | tr ',' '\n' | wc -l))); \
	  done; \
	  written=$$(ls $(MODEL_CORNERS)/$$name/spec/model/*/model.params 2>/dev/null | wc -l); \
	  test "$$written" = "$$points" || { echo "error: $$name wrote $$written of $$points parameter files" >&2; status=1; }; \
	done; exit $$status

linearity pin-leakage:
	@mkdir -p doc/records
	@{ echo "$$ make $@"; $(PYTHON) -m filtamp.records $@ --params $(MODEL_CORNERS) --out doc/records/$@.csv; } \
	  > doc/records/$@.txt 2>&1; status=$$?; cat doc/records/$@.txt; exit $$status

# The 5.0 pF conversion at -40 C and 1.32 V at code 4, the highest code the
# trim picks at any corner, on every process (design review C7). A slow die
# is not trimmed to code 4, so no row gates it; the conversion at the code
# the trim picks is the row conversion_time_cold_high. The three runs take
# about 25 CPU-minutes each, so the record is kept outside CI, in
# doc/records with the command that made it, failures too.
COLD_HIGH_CODE4 := build/cold-high-code4
.PHONY: cold-high-code4

cold-high-code4: seq-vvp build/extracted/filtamp_core.spice
	@rm -rf $(COLD_HIGH_CODE4); mkdir -p $(COLD_HIGH_CODE4) doc/records
	@for corner in typ slow fast; do \
	  { $(SIGNOFF) sim signoff/filtamp.toml top --corner $$corner --at temp=-40 --at vdd=1.32 \
	      --out $(COLD_HIGH_CODE4)/$$corner > $(COLD_HIGH_CODE4)/$$corner.txt 2>&1; \
	    echo $$? > $(COLD_HIGH_CODE4)/$$corner.status; } & \
	done; wait; status=0; \
	{ echo "$$ make $@"; \
	  for corner in typ slow fast; do \
	    echo "== $(SIGNOFF) sim signoff/filtamp.toml top --corner $$corner --at temp=-40 --at vdd=1.32"; \
	    cat $(COLD_HIGH_CODE4)/$$corner.txt; \
	  done; } > doc/records/$@.txt; \
	for corner in typ slow fast; do test "$$(cat $(COLD_HIGH_CODE4)/$$corner.status)" = 0 || status=1; done; \
	cat doc/records/$@.txt; exit $$status

# unit tests, both Yosys readers, then sign-off of every configuration
# (the sequencer testbench is the logic bench of signoff/filtamp.toml)
test: unit seq-read signoff pending

unit:
	$(PYTHON) -m pytest -q tests

# Both configurations run at once, since the core's own runs fit in the
# idle cores of the macro's last benches. Each log is printed whole at the
# end, and a failed run fails the target. The macro's benches hold a slot
# while they wait for a deck that another of its runs is running
# (py/filtamp/conversion.py), so its sign-off takes two slots more than
# the machine has cores. A line every ten minutes says that it is still
# running and how many run folders it has written.
MACRO_JOBS = $$(( $$(nproc) + 2 ))
signoff: seq-vvp layout
	@mkdir -p build/logs; rm -f build/logs/ended; runs=; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  name=$$(basename $$config .toml); jobs=; \
	  if [ "$$name" = filtamp ]; then jobs="-j $(MACRO_JOBS)"; fi; \
	  { $(SIGNOFF) run $$jobs $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status; } & \
	  runs="$$runs $$!"; \
	done; \
	{ ticks=0; while [ ! -e build/logs/ended ]; do \
	    sleep 10; ticks=$$((ticks + 1)); \
	    if [ $$((ticks % 60)) = 0 ]; then \
	      echo "== $$(date -u +%H:%M) sign-off running, $$(ls -d build/signoff/*/spec/*/* 2>/dev/null | wc -l) run folders so far"; \
	    fi; \
	  done; } & ticker=$$!; \
	wait $$runs; touch build/logs/ended; wait $$ticker; status=0; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  name=$$(basename $$config .toml); \
	  echo "== $(SIGNOFF) run $$config"; cat build/logs/$$name.log; \
	  test "$$(cat build/logs/$$name.status)" = 0 || status=1; \
	done; exit $$status

# block benches at the crossings of the ranges, once, outside CI; the
# results are kept in doc/crossings.rst. The crossings of one bench run side
# by side, each in its own folder, and each bench's output is printed whole
# when its runs end. The macro benches run at the crossing where each
# matters most: sensitivity where k is lowest, top where it is highest.
CROSSINGS := ss_cold_low ff_hot_low ss_bcs ff_wcs tt_cold_high
CROSSING_RUNS := $(foreach b,chain arbiter pingates cint leakage,$(foreach c,$(CROSSINGS),$(b):$(c))) \
                 sensitivity:ff_hot_low top:tt_cold_high
crossings: seq-vvp layout
	@rm -rf build/crossings; mkdir -p build/crossings
	@for bench in chain arbiter pingates cint leakage "sensitivity top"; do \
	  for run in $(CROSSING_RUNS); do \
	    b=$${run%%:*}; c=$${run#*:}; \
	    case " $$bench " in *" $$b "*) ;; *) continue ;; esac; \
	    { $(SIGNOFF) sim mk/crossings.toml $$b --corner $$c --out build/crossings/run-$$b-$$c \
	        > build/crossings/$$b-$$c.txt 2>&1; echo $$? > build/crossings/$$b-$$c.status; } & \
	  done; wait; \
	done; status=0; \
	for run in $(CROSSING_RUNS); do \
	  b=$${run%%:*}; c=$${run#*:}; \
	  echo "== $(SIGNOFF) sim mk/crossings.toml $$b --corner $$c"; \
	  cat build/crossings/$$b-$$c.txt; \
	  test "$$(cat build/crossings/$$b-$$c.status)" = 0 || status=1; \
	done; exit $$status

# sign-off tables and values of the last whole run, kept in doc/results
# with the commit that was run and the verdict of its report. A tree with
# uncommitted changes is named as such, since its run is of no commit.
results:
	@mkdir -p doc/results
	@commit=$$(git rev-parse --short HEAD) || exit 1; \
	if ! git diff --quiet HEAD -- . ':!doc/results'; then commit="$$commit with uncommitted changes"; fi; \
	for name in filtamp filtamp_core; do \
	  dir=build/signoff/$$name; \
	  for file in $$dir/spec/table.md $$dir/spec/values.csv $$dir/report.json; do \
	    test -f $$file || { echo "error: $$file is missing; run make signoff first" >&2; exit 1; }; \
	  done; \
	  verdict=$$($(PYTHON) -c 'import json, sys; print(json.load(open(sys.argv[1]))["verdict"])' $$dir/report.json) || exit 1; \
	  test -n "$$verdict" || { echo "error: $$dir/report.json has no verdict" >&2; exit 1; }; \
	  { echo "<!-- Generated by make results from $$dir/spec/table.md and $$dir/report.json, the last signoff run of signoff/$$name.toml. -->"; \
	    echo; echo "Commit $$commit, verdict $$verdict."; echo; cat $$dir/spec/table.md; } > doc/results/$$name.md; \
	  { echo "# Generated by make results from $$dir/spec/values.csv (commit $$commit, verdict $$verdict)."; \
	    cat $$dir/spec/values.csv; } > doc/results/$$name.values.csv; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
