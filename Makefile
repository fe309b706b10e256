SIGNOFF ?= signoff
PYTHON  ?= python3
CONFIG  := signoff/amilog.toml
GAIN    ?= 4

.PHONY: all setup rtl sizing typical testmode test core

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
typical: setup rtl
	$(SIGNOFF) sim $(CONFIG) column_typ --corner tt --out build/typical
	$(PYTHON) benches/typical_report.py build/typical

# TESTER SEQUENCE
testmode: setup rtl
	$(SIGNOFF) sim $(CONFIG) testmode --corner tt --at gain=$(GAIN) --out build/testmode

# DRAWN CORE
# gain stage layout and its sign-off, then the column's settling on the extracted core
PYTHON_EXE ?= python3

core: setup
	$(PYTHON) layout/core.py
	$(PYTHON_EXE) layout/core.py picture build/core/gainstage.gds doc/core_layout.png
	$(SIGNOFF) run signoff/core.toml
	$(SIGNOFF) sim $(CONFIG) settle --corner tt --out build/core/settle-tt

# TESTS
test: setup rtl
	$(PYTHON) -m pytest -q tests
	$(SIGNOFF) run $(CONFIG)
