# ---------------------------------------------------------------------------
# Makefile    Filtamp build, conversion and tests
# ---------------------------------------------------------------------------
PYTHON  ?= python3
CEXT    ?= 3.5p
CODE    ?= 3
SIGNOFF ?= signoff
export PYTHONPATH := $(CURDIR)/py

.PHONY: all convert test unit signoff pending clean

all: seq-vvp

include mk/seq.mk

# one conversion at typical
convert: seq-vvp
	$(PYTHON) -m filtamp.convert --cext $(CEXT) --code $(CODE) $(if $(OFFSET),--offset $(OFFSET))

# unit tests, sequencer testbench, then sign-off of every configuration
test: unit seq-test signoff pending

unit:
	$(PYTHON) -m pytest -q tests

signoff: seq-vvp
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
