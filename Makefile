PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
BUILD := build
CELLS := inv_2 nor3_1
# the cells on the device tables and the solver, and those of them that the library does not hold yet
SOLVER_CELLS := inv_2 nor3_1 a2bb2oi_1 mux2i_1 xnor2_1 buf_8
UNCHARACTERISED := a2bb2oi_1 mux2i_1 xnor2_1 buf_8
# make test runs the cells built after inv_2 and nor3_1 on the reduced sample of CI
REDUCED := $(if $(filter reduced,$(SAMPLE)),--reduced $(UNCHARACTERISED))
# the transient comparison's supplies in CI; make all adds 1.10 V
TRANSIENT_SUPPLIES := $(if $(filter reduced,$(SAMPLE)),--supplies 0.70 0.40 1.80)
# the study's temperatures besides 25 C: make all tabulates all three and runs the DC agreement of every cell at 15 and
# 100 C; make test tabulates 100 C alone, for the Vmin of inv_2 there over 64 pairs, every one of them in the reference
OTHER_TEMPS := $(if $(filter reduced,$(SAMPLE)),100,15 50 100)
AGREEMENT_TEMPS := $(if $(filter reduced,$(SAMPLE)),,15 100)
HOT_COUNT := $(if $(filter reduced,$(SAMPLE)),--count 64)
CORNERS := ntv ss_n40C_1v28
CAVMIN := $(PY) -m cavmin --build $(BUILD)

.PHONY: all lib dc transient vmin schemes benchmark test pytest report clean-models clean $(CORNERS)

all: lib dc transient vmin schemes

$(VENV)/ready: requirements.txt
	$(PYTHON) -c 'import sys; sys.exit(sys.version_info < (3, 11))' || { echo "Python 3.11 or newer is needed"; exit 1; }
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

lib: $(CORNERS)

$(CORNERS): $(VENV)/ready
	$(CAVMIN) char --corner $@ $(CELLS)
	$(CAVMIN) offgrid --corner $@ $(CELLS)
	$(CAVMIN) liberty --corner $@ $(CELLS)
	$(CAVMIN) listed --corner $@

# device tables at 25 C and the other temperatures, their own checks, the Pelgrom fit (at 25 C only) and the solver
# against ngspice
dc: $(VENV)/ready
	$(CAVMIN) tables --temp 25 $(OTHER_TEMPS)
	$(CAVMIN) tablecheck --temp 25 $(OTHER_TEMPS)
	$(CAVMIN) pelgrom
	$(CAVMIN) agreement $(SOLVER_CELLS) $(REDUCED)
	for temp in $(AGREEMENT_TEMPS); do \
		$(CAVMIN) agreement --temp $$temp --sample-set temperature $(SOLVER_CELLS) || exit 1; \
	done

# transient delay and slew of the solver against ngspice on the ntv index, after lib and dc
transient: $(VENV)/ready
	$(CAVMIN) index --corner ntv $(UNCHARACTERISED)
	$(CAVMIN) transient $(SOLVER_CELLS) $(REDUCED) $(TRANSIENT_SUPPLIES)

# Vmin at 3 sigma of 256 Sobol pairs at 25 C, and of inv_2 at 100 C, the solver against the ngspice bisection on the
# reference set
vmin: $(VENV)/ready
	$(CAVMIN) vmin $(SOLVER_CELLS) $(REDUCED)
	$(CAVMIN) vmin --temp 100 inv_2 $(HOT_COUNT)

# per-sample Vmin of the plain Sobol set against the kit's own draws
schemes: $(VENV)/ready
	$(CAVMIN) schemes $(CELLS)

# CPU per DC point and transient sample of the solver and ngspice on one thread each, and the study's projected cost,
# after lib, dc and transient; not part of test
benchmark: $(VENV)/ready
	OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 MKL_NUM_THREADS=1 NUMBA_NUM_THREADS=1 $(CAVMIN) benchmark

# the fixed sample is built afresh before the unit tests, and each step prints its wall time
test: clean-models
	@for target in lib dc transient vmin pytest; do \
		begin=$$(date +%s); \
		$(MAKE) $$target SAMPLE=reduced || exit 1; \
		echo "== make $$target took $$(( $$(date +%s) - begin )) s"; \
	done

pytest: $(VENV)/ready
	$(PY) -m pytest -q tests

# short tables for doc/results and the Liberty samples under lib/, from the last build
report: $(VENV)/ready
	$(CAVMIN) dcreport
	for temp in 15 100; do $(CAVMIN) dcreport --temp $$temp --sample-set temperature || exit 1; done
	$(CAVMIN) tablereport --temp 15 25 50 100
	$(CAVMIN) vminreport
	$(CAVMIN) vminreport --temp 100 --without-schemes
	$(CAVMIN) transientreport
	for corner in $(CORNERS); do \
		$(CAVMIN) report --corner $$corner || exit 1; \
		mkdir -p lib/$$corner && rm -f lib/$$corner/*.lib && cp $(BUILD)/lib/$$corner/*.lib lib/$$corner/ || exit 1; \
	done

clean-models:
	rm -rf $(BUILD)/char $(BUILD)/index $(BUILD)/lib $(BUILD)/check $(BUILD)/runs $(BUILD)/tables $(BUILD)/pelgrom $(BUILD)/vmin \
		$(BUILD)/study

clean:
	rm -rf $(BUILD)
