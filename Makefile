SIGNOFF ?= signoff
PYTHON  ?= python3
CONFIG  := signoff/amilog.toml
GAIN    ?= 4

.PHONY: all setup rtl sizing typical testmode test core layout corners mismatch crossings model datasheet

all: rtl

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# RTL
RTL_SOURCES := rtl/amilog_seq_cosim.sv rtl/amilog_seq.sv

rtl: build/rtl/amilog_seq

build/rtl/amilog_seq: $(RTL_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $(RTL_SOURCES)

# SIZING
# gm/ID tables of the hv devices at tt 27 C, ss 0 C and ff 70 C
sizing:
	$(PYTHON) sizing/gmid.py --corner tt --temp 27
	$(PYTHON) sizing/gmid.py --corner ss --temp 0
	$(PYTHON) sizing/gmid.py --corner ff --temp 70

# MAIN RUN
# whole column at 27 C, V_LOG 2.4, 2.7 and 3.0 V, 1 ms, dark to saturation
typical: setup rtl layout
	$(SIGNOFF) sim $(CONFIG) column_typ --corner tt --out build/typical
	$(PYTHON) benches/typical_report.py build/typical

# TESTER SEQUENCE
testmode: setup rtl layout
	$(SIGNOFF) sim $(CONFIG) testmode --corner tt --at gain=$(GAIN) --out build/testmode

# DRAWN CORE
# gain stage layout and its sign-off, then the column's settling on the extracted core
PYTHON_EXE ?= python3

layout: build/core/gainstage.gds

build/core/gainstage.gds: layout/core.py
	$(PYTHON) layout/core.py

core: setup layout
	$(PYTHON_EXE) layout/core.py picture build/core/gainstage.gds doc/core_layout.png
	$(SIGNOFF) run signoff/core.toml
	$(SIGNOFF) sim $(CONFIG) settle --corner tt --out build/core/settle-tt

# CORNERS AND MISMATCH
# the typical run over process, supply and temperature, and over mismatch samples; records in runs/
CORNERS := tt,ss_cold,ss_hot,ff_hot,ff_hot_3v0,ff_cold_3v6
JOBS    ?= 8

corners: setup rtl layout
	@mkdir -p build
	$(SIGNOFF) sim runs/crossings/crossings.toml column_typ --corner $(CORNERS) -j $(JOBS) --out build/corners > build/corners.log 2>&1 || true
	$(PYTHON) benches/sweep_report.py corners build/corners "signoff sim runs/crossings/crossings.toml column_typ --corner $(CORNERS)" build/corners.log

mismatch: setup rtl layout
	@mkdir -p build
	$(SIGNOFF) sim runs/mismatch/mismatch.toml column_typ gain --corner tt -j $(JOBS) --out build/mismatch > build/mismatch.log 2>&1 || true
	$(PYTHON) benches/sweep_report.py mismatch build/mismatch "signoff sim runs/mismatch/mismatch.toml column_typ gain --corner tt" build/mismatch.log

# MODEL
# the model fitted and run at every corner, with its curve and record; three runs at a time,
# because each runs three simulations side by side
model: setup rtl layout
	@mkdir -p build
	$(SIGNOFF) sim $(CONFIG) model --corner tt,ss_cold,ss_hot,ff_hot -j 3 --out build/model > build/model.log 2>&1 || true
	$(PYTHON) benches/model_report.py build/model "signoff sim $(CONFIG) model --corner tt,ss_cold,ss_hot,ff_hot" build/model.log

# each block's shortest bench at the crossings of the ranges
crossings: setup rtl layout
	mkdir -p runs/crossings
	$(SIGNOFF) sim runs/crossings/crossings.toml readout loop settle hold loop_aux vcm_loop noise ls startup \
	    --corner ff_hot_3v0,ff_cold_3v6,ss_cold_bcs,ff_hot_wcs -j $(JOBS) --out build/crossings \
	    2>&1 | tee runs/crossings/$$(date +%Y%m%d-%H%M).log

# DATASHEET
# The table and plots come from the last sign-off run in build/signoff. Where a configuration's
# values.csv is missing, its sign-off runs first (about half an hour for amilog). A run that ends in
# FAIL still leaves its figures, and the datasheet states its verdict.
SIGNOFF_VALUES := build/signoff/core/spec/values.csv build/signoff/amilog/spec/values.csv

datasheet: setup $(SIGNOFF_VALUES)
	$(PYTHON) benches/datasheet.py

build/signoff/%/spec/values.csv: | setup rtl layout
	$(SIGNOFF) run signoff/$*.toml || test -f $@

# TESTS
# every configuration in signoff/ is run, the small ones beside amilog.toml, and a failed one fails
# the target after the others ran; their output is printed in turn
test: setup rtl layout
	$(PYTHON) -m pytest -q tests
	@mkdir -p build && rm -f build/test_*.status build/test_*.log
	status=0; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$' | grep -v '^signoff/amilog\.toml$$'); do \
	    name=$$(basename $$config .toml); \
	    ( $(SIGNOFF) run $$config > build/test_$$name.log 2>&1; echo $$? > build/test_$$name.status ) & \
	done; \
	$(SIGNOFF) run signoff/amilog.toml || status=1; wait; \
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$' | grep -v '^signoff/amilog\.toml$$'); do \
	    name=$$(basename $$config .toml); cat build/test_$$name.log; \
	    [ "$$(cat build/test_$$name.status 2>/dev/null)" = 0 ] || status=1; done; exit $$status
