# utfold library

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CELLS := uf_inv_1 uf_inv_2 uf_inv_4 uf_buf_1 uf_buf_4 uf_xor2_1 uf_tie_1 uf_tspc_dffr_1 uf_tspc_sdffr_1 uf_tap_1 uf_fill_1 uf_fill_2 uf_fill_4 uf_fill_8
TIMED := uf_inv_1 uf_inv_2 uf_inv_4 uf_buf_1 uf_buf_4 uf_xor2_1 uf_tie_1 uf_tspc_dffr_1 uf_tspc_sdffr_1

.PHONY: all cells extract lib views block signoff test unit clean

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

signoff: lib block
	@start=$$(date +%s); status=0; signoff run signoff/utfold.toml || status=$$?; \
	echo "signoff run: $$(( $$(date +%s) - start )) s on $$(nproc) cores"; exit $$status

unit: $(VENV)/ready
	$(PY) -m pytest -q

test: unit signoff

clean:
	rm -rf build
