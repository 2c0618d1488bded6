# ============================================================================
# Makefile  Layouts, netlists, sign-off and tests of kristalcells
# ============================================================================

PYTHON  ?= python3
VENV    := build/venv
PY      := $(VENV)/bin/python
CONFIGS := primitives comparator rgc channel

export PDK          := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all venv layouts check-layout signoff test mc500 clean

all: layouts

# ----------------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------------

$(PY): pyproject.toml
	$(PYTHON) -c 'import sys; sys.exit(sys.version_info[:2] != (3, 11))' || \
	    { echo "kristalcells needs Python 3.11 as $(PYTHON)"; exit 1; }
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e .
	touch $(PY)

venv: $(PY)

# ----------------------------------------------------------------------------
# Layouts and netlists
# ----------------------------------------------------------------------------

layouts: $(PY)
	$(PY) -m kristalcells.build_primitives
	$(PY) -m blocks.kc_comparator

# Every ring and shield that a generator lists in its manifest is closed and
# whole in its GDS. The target does not redraw, so a fault can damage a GDS
# and run it.
check-layout:
	$(PY) -m kristalcells.layout_check

# ----------------------------------------------------------------------------
# Sign-off of every configuration
# ----------------------------------------------------------------------------

# Every run is whole. A run that ends in FAIL or ERROR fails the target after
# all runs have printed their verdicts.
signoff: layouts
	$(MAKE) check-layout
	@failed=0; \
	for config in $(CONFIGS); do \
	    start=$$(date +%s); \
	    signoff run signoff/$$config.toml > build/signoff-$$config.txt 2>&1; \
	    tail -n 40 build/signoff-$$config.txt; \
	    verdict=$$(tail -n 1 build/signoff-$$config.txt); \
	    echo "== $$config: $$verdict ($$(( $$(date +%s) - start )) s)"; \
	    case "$$verdict" in \
	        "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
	        *) failed=1 ;; \
	    esac; \
	done; \
	echo "== open items (signoff/pending)"; \
	cat signoff/pending; \
	exit $$failed

# ----------------------------------------------------------------------------
# Offset with 500 mismatch samples, outside CI
# ----------------------------------------------------------------------------

MC500_RUN := signoff sim signoff/channel.toml offset --schematic --corner tt --samples 500 --out build/mc500

mc500: $(PY)
	rm -rf build/mc500
	$(MC500_RUN) > build/mc500.txt 2>&1 || { tail -n 20 build/mc500.txt; exit 1; }
	$(PY) -m kristalcells.mc_report build/mc500/spec/offset --samples 500 \
	    --run "$(MC500_RUN)" --out doc/mc500_report.txt

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

test: $(PY)
	$(PY) -m pytest -q

clean:
	rm -rf build
