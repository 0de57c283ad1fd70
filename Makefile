# ===========================================================================
# Makefile  Bamvik builds, the sine conversion and the tests
# ===========================================================================
SIGNOFF  := signoff
CONFIG   := signoff/bamvik.toml
PYTHON   := python3

.PHONY: all sine test pytest signoff cost sweeps switch-sweep corner-crossings clean

all: logic

include mk/logic.mk
include mk/layout.mk

# ---------------------------------------------------------------------------
# the two commands of a fresh clone
# ---------------------------------------------------------------------------
sine: logic
	$(SIGNOFF) sim $(CONFIG) converter_sine --corner typical

test: logic pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: logic layout
	$(SIGNOFF) run $(CONFIG); status=$$?; \
	$(SIGNOFF) run signoff/mdac1_core.toml || status=1; \
	echo "--- bench minutes ---"; \
	$(PYTHON) -m bamvik.bench_minutes build/signoff/bamvik || status=1; \
	echo "--- signoff/pending ---"; cat signoff/pending; exit $$status

# ---------------------------------------------------------------------------
# simulation cost: MOSFETs by block and the sine deck's first 20 periods
# ---------------------------------------------------------------------------
cost:
	$(SIGNOFF) sim $(CONFIG) sine_cost --corner typical --out build/cost

# ---------------------------------------------------------------------------
# longer sweeps, outside CI
# ---------------------------------------------------------------------------
sweeps: switch-sweep corner-crossings

switch-sweep:
	$(SIGNOFF) sim $(CONFIG) switch_sweep --corner cold

# Each block's shortest bench at the crossings of process, supply,
# temperature and passives that the four sign-off corners leave out; the
# figures go in the design review table.
CROSSINGS        := ss_low_cold,ff_low_hot,ss_bcs,ff_wcs
CROSSING_BENCHES := bootstrap_stress ota1_gain mdac1_loop backend_loop comparator_offset startup

corner-crossings:
	mkdir -p build/crossings
	status=0; for bench in $(CROSSING_BENCHES); do \
	  $(SIGNOFF) sim sweeps/crossings.toml $$bench --corner $(CROSSINGS) --out build/crossings/$$bench \
	    > build/crossings/$$bench.log 2>&1 || status=1; \
	  cat build/crossings/$$bench.log; \
	done; exit $$status

clean:
	rm -rf build
