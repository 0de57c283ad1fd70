# ===========================================================================
# Makefile  Bamvik builds, the sine conversion and the tests
# ===========================================================================
SIGNOFF  := signoff
CONFIG   := signoff/bamvik.toml
PYTHON   := python3

.PHONY: all sine test pytest signoff sweeps switch-sweep corner-crossings clean

all: logic

include mk/logic.mk

# ---------------------------------------------------------------------------
# the two commands of a fresh clone
# ---------------------------------------------------------------------------
sine: logic
	$(SIGNOFF) sim $(CONFIG) converter_sine --corner typical

test: logic pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: logic
	$(SIGNOFF) run $(CONFIG); status=$$?; \
	echo "--- bench minutes ---"; \
	$(PYTHON) -m bamvik.bench_minutes build/signoff/bamvik || status=1; \
	echo "--- signoff/pending ---"; cat signoff/pending; exit $$status

# ---------------------------------------------------------------------------
# longer sweeps, outside CI
# ---------------------------------------------------------------------------
sweeps: switch-sweep

switch-sweep:
	$(SIGNOFF) sim $(CONFIG) switch_sweep --corner cold

clean:
	rm -rf build
