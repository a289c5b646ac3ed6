PYTHON = build/venv/bin/python
RTL = rtl/outifa_encoder_cosim.sv rtl/outifa_encoder.sv

.PHONY: all venv rtl layout draw netlists test ramp quick crossings offset-long threshold-check sine-slow plots clean

all: venv rtl layout

venv: $(PYTHON)

$(PYTHON):
	/usr/bin/python3 -m venv build/venv
	build/venv/bin/pip install --quiet numpy scipy pytest

rtl: build/rtl/outifa_encoder.vvp

build/rtl/outifa_encoder.vvp: $(RTL)
	mkdir -p $(@D)
	iverilog -g2012 -s outifa_encoder_cosim -o $@ $(RTL)

# The layout is redrawn when the hash of its sources or of the kit's Magic set-up changes, rather than
# by date, so that a patched copy of the script never meets an older GDS whatever the copy did to the
# files' times. A layout that did not match leaves no netlists and is drawn again on the next call.
LAYOUT_SOURCES = layout/outifa_preamp_array.tcl layout/extblock.py layout/merge_extracted.py \
	signoff/outifa_preamp_array.toml spice/outifa_preamp_array.spice spice/outifa_preamp.spice
KIT_MAGIC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic

layout:
	@mkdir -p build/layout
	@stamp=$$( (cat $(LAYOUT_SOURCES); find $(KIT_MAGIC) -type f | sort | xargs cat) | sha256sum | cut -d ' ' -f 1); \
	if [ -f build/layout/outifa_preamp_array.merged.spice ] && [ -f build/layout/outifa_preamp_array.rc.spice ] && [ "$$(cat build/layout/sources.sha256 2>/dev/null)" = "$$stamp" ]; then \
		echo "layout: build/layout is up to date with its sources and the kit"; \
	else \
		rm -f build/layout/sources.sha256 && $(MAKE) --no-print-directory draw && echo "$$stamp" > build/layout/sources.sha256; \
	fi

draw:
	mkdir -p build/layout
	rm -f build/layout/outifa_preamp_array.raw.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
		layout/outifa_preamp_array.tcl > build/layout/magic.log 2>&1
	$(or $(PYTHON_EXE),python3) layout/extblock.py build/layout/outifa_preamp_array.raw.gds \
		build/layout/outifa_preamp_array.gds outifa_preamp_array
	# magic's own netlist comes from a copy of the configuration without the extracted key,
	# because signoff extract hands back the project's netlist wherever that key is set
	rm -f build/layout/magic/outifa_preamp_array.spice build/layout/outifa_preamp_array.merged.spice
	grep -v '^extracted *=' signoff/outifa_preamp_array.toml > build/layout/outifa_preamp_array.magic.toml
	# a layout that does not match leaves no netlist, and the build goes on so that lvs judges it
	if signoff extract build/layout/outifa_preamp_array.magic.toml outifa_preamp_array \
		--out build/layout/extract --to build/layout/magic > build/layout/extract.log 2>&1; then \
		$(or $(PYTHON_EXE),python3) layout/merge_extracted.py build/layout/magic/outifa_preamp_array.spice \
			build/layout/outifa_preamp_array.merged.spice; \
	else tail -n 1 build/layout/extract.log; fi
	# the array's own configuration simulates the wiring's resistance: a second extraction with
	# parasitics = "rc", in which the nets that carry no DC current (inputs, taps, mode, equaliser)
	# become one node each while supply, bias and signal nets keep their wiring
	rm -f build/layout/rc/outifa_preamp_array.spice build/layout/outifa_preamp_array.rc.spice
	sed 's/^extracted *=.*/parasitics = "rc"/' signoff/outifa_preamp_array.toml > build/layout/outifa_preamp_array.rc.toml
	if signoff extract build/layout/outifa_preamp_array.rc.toml outifa_preamp_array \
		--out build/layout/extract_rc --to build/layout/rc > build/layout/extract_rc.log 2>&1; then \
		$(or $(PYTHON_EXE),python3) layout/merge_extracted.py build/layout/rc/outifa_preamp_array.spice \
			build/layout/outifa_preamp_array.rc.spice --keep avdd avss ibn ibp 'xp*' 'op*' 'on*' 'ap*' 'an*'; \
	else tail -n 1 build/layout/extract_rc.log; fi

netlists: $(PYTHON)
	$(PYTHON) spice/generate.py spice

CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: all
	$(PYTHON) -m pytest -q tests
	# The configurations run side by side, each into its own log, which is printed once all have ended,
	# and then signoff/pending, whose rows of the project's own no configuration prints.
	# signoff starts a run a core in the order of the rows, so the eight ramps start first and the
	# sine comparison, in four parts side by side, after the short runs (design notes, CPU of the
	# sign-off).
	mkdir -p build/logs
	pids=""; for config in $(CONFIGS); do \
		signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; \
	echo "signoff/pending, every open row, the project's own among them:"; cat signoff/pending || status=1; exit $$status

ramp: all
	signoff sim signoff/outifa.toml ramp_fast --corner tt

quick: all
	signoff sim bench/design.toml ramp_short --corner tt

CROSSINGS = ff_hot_low ss_cold_bcs ss_hot_bcs ff_cold_wcs
CROSSING_BENCHES = bias_startup mode_change slice_offset overdrive dc_fast th clkgen

crossings: all
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
		signoff sim bench/design.toml $$bench --corner $$corner --samples 0 -j 2 \
			--out build/crossings/$$corner-$$bench > build/crossings/$$corner-$$bench.log 2>&1; \
		tail -n 20 build/crossings/$$corner-$$bench.log | grep -E '^row|not measured|Error'; \
	done; done

offset-long:
	signoff sim signoff/outifa.toml slice_offset --corner ff_cold --at mode=1 --samples 200 -j 2 --out build/offset_long

# finding R4: clocked thresholds of mismatch seeds against the model's threshold sigma, both at tt
# (signoff sim takes no single sample, so two seeds are run)
threshold-check: all
	signoff sim bench/design.toml threshold_ramp --corner tt --samples 2 -j 2 --out build/threshold_check/ramp
	signoff sim signoff/outifa.toml model_slow --corner tt --out build/threshold_check/model
	$(PYTHON) -m model.threshold_check build/threshold_check/model/spec/model_slow/tt/parameters.json \
		build/threshold_check/ramp/spec/threshold_ramp/tt_sample_*/codes.txt

# finding R13: the model against the transistors at ss_hot, about 80 CPU-minutes in four parts
sine-slow: all
	signoff sim signoff/outifa.toml sndr_compare --corner ss_hot -j 3 --out build/mine/sine_slow

clean:
	rm -rf build/rtl build/signoff

plots: $(PYTHON)
	build/venv/bin/pip install --quiet matplotlib
	$(PYTHON) -m measurements.plots build/signoff/outifa/spec doc
