# utfold library

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CELLS := uf_inv_1 uf_inv_2 uf_inv_4 uf_buf_1 uf_buf_4 uf_xor2_1 uf_tie_1 uf_tspc_dffr_1 uf_tspc_sdffr_1 uf_tap_1 uf_fill_1 uf_fill_2 uf_fill_4 uf_fill_8
TIMED := uf_inv_1 uf_inv_2 uf_inv_4 uf_buf_1 uf_buf_4 uf_xor2_1 uf_tie_1 uf_tspc_dffr_1 uf_tspc_sdffr_1

.PHONY: all cells extract lib views block signoff test unit checks clean

all: cells block

$(VENV)/ready: pyproject.toml requirements.lock
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --no-cache-dir --quiet -r requirements.lock
	$(PY) -m pip install --no-cache-dir --quiet --no-deps -e .
	touch $@

# build GDS, LEF, CDL and Verilog into build/, with specify delays from the committed Liberty
cells: $(VENV)/ready
	$(PY) -m utfold build $(CELLS)
	$(PY) -m utfold.verilog --liberty lib/utfold_tt.lib --out build/verilog

extract: cells
	signoff extract signoff/utfold.toml $(TIMED)

# characterise the extracted cells into build/lib
lib: extract
	$(PY) -m utfold characterise $(TIMED) --out build/lib --lef-dir build/lef

# copy the built LEF, Verilog and Liberty over the committed views
views: lib
	cp build/lef/*.lef lef/
	cp build/verilog/*.v verilog/
	cp build/lib/*.lib lib/

# regenerate the PRBS block and place and route it on the project's platform
block: cells
	$(PY) block/lfsr.py --degree 17 --taps 14 --seed 0x00001 --module prbs17 --out build/prbs/prbs17.v
	block/flow.sh

# sign off, then print how long it took
SIGNOFF_RUN = start=$$(date +%s); status=0; signoff run signoff/utfold.toml || status=$$?; \
	echo "signoff run: $$(( $$(date +%s) - start )) s on $$(nproc) cores"; exit $$status

# pytest with a marker expression, where a pass that selects no test fails (pytest exit 5)
PASS = status=0; $(PY) -m pytest -q -m "$(1)" || status=$$?; \
	if [ $$status -eq 5 ]; then echo "pytest -m \"$(1)\" selected no test"; fi; exit $$status

signoff: lib block
	@$(SIGNOFF_RUN)

# unit tests, which read the extracted cells and the routed block of the build
unit: extract block
	@$(call PASS,not after_signoff)

# tests that compare figures of the signoff report with a hand calculation or a second simulation
checks: $(VENV)/ready
	@$(call PASS,after_signoff)

# Run every step after the build even when one fails, so that CI shows them all, and fail at the end.
test: lib block
	@failed=""; \
	echo "make test: unit tests"; ( $(call PASS,not after_signoff) ) || failed="$$failed unit"; \
	( $(SIGNOFF_RUN) ) || failed="$$failed signoff"; \
	echo "make test: checks after signoff run"; ( $(call PASS,after_signoff) ) || failed="$$failed checks"; \
	if [ -n "$$failed" ]; then echo "make test: failed:$$failed"; exit 1; fi

clean:
	rm -rf build
