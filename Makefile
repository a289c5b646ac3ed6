PYTHON = build/venv/bin/python
RTL = rtl/outifa_encoder_cosim.sv rtl/outifa_encoder.sv

.PHONY: all venv rtl netlists test ramp plots clean

all: venv rtl

venv: $(PYTHON)

$(PYTHON):
	/usr/bin/python3 -m venv build/venv
	build/venv/bin/pip install --quiet numpy scipy pytest

rtl: build/rtl/outifa_encoder.vvp

build/rtl/outifa_encoder.vvp: $(RTL)
	mkdir -p $(@D)
	iverilog -g2012 -s outifa_encoder_cosim -o $@ $(RTL)

netlists: $(PYTHON)
	$(PYTHON) spice/generate.py spice

test: all
	$(PYTHON) -m pytest -q tests
	signoff run signoff/outifa.toml

ramp: all
	signoff sim signoff/outifa.toml ramp_fast --corner tt

clean:
	rm -rf build/rtl build/signoff

plots: $(PYTHON)
	build/venv/bin/pip install --quiet matplotlib
	$(PYTHON) -m model.plots build/signoff/outifa/spec doc
