# OTTIS build and checks

CONFIG := signoff/ottis.toml
CORNER ?= tt

.PHONY: test typical signoff clean crossings settling rules python layout model_curve plots antenna power_curve esd pins \
	ground states

# install the Python packages
python:
	python3 -m pip install -q --disable-pip-version-check -r requirements.txt

# run the measurement tests
test: python
	python3 -m pytest -v tests

# benches of make typical, longest first
BENCHES := switching hot_edges reversal_to_rx_early reversal_to_rx_late reversal_to_tx_early reversal_to_tx_late \
	vdd_lost power power14 wrong_mode function idle rx tx vgh_loop
TYPICAL := build/typical
JOBS ?= $(shell nproc)

# run every bench at one corner side by side, print the whole table, then fail if a row missed
# signoff sim prints nothing until its last run ends, so the loop reports each
# run whose post script has started, that is, whose simulation is done.
typical: python layout
	@echo "make typical: $(words $(BENCHES)) benches at $(CORNER) on $(JOBS) cores, runs in $(TYPICAL)/spec"
	@mkdir -p $(TYPICAL); rm -f $(TYPICAL).log $(TYPICAL).done; \
	start=$$(date +%s); \
	signoff sim $(CONFIG) $(BENCHES) --corner $(CORNER) --samples 0 -j $(JOBS) --out $(TYPICAL) \
		> $(TYPICAL).log 2>&1 & sim=$$!; \
	touch $(TYPICAL).done; \
	while kill -0 $$sim 2>/dev/null; do \
		sleep 10; \
		for run in $(TYPICAL)/spec/*/*; do \
			[ -f $$run/post.log ] && ! grep -qx "$$run" $(TYPICAL).done && echo "$$run" >> $(TYPICAL).done && \
				echo "make typical: $$(( $$(date +%s) - start )) s, simulated $${run#$(TYPICAL)/spec/}"; \
		done; \
	done; \
	wait $$sim; status=$$?; \
	cat $(TYPICAL).log; \
	cat $(TYPICAL)/spec/table.md || status=1; \
	echo "make typical: $$(( $$(date +%s) - start )) s, signoff sim exit $$status"; \
	exit $$status

# run the shortest benches at the crossings, outside CI
crossings:
	python3 crossings/crossings.py crossings

# compare 5 and 10 time constants of bias settling at ss_cold, outside CI
settling:
	python3 crossings/crossings.py settling

# sweep a 3:1 antenna over eight phases at every corner, outside CI
antenna: python layout
	python3 sweeps/sweeps.py antenna -j 4

# run the power bench from 12 dBm to each corner's 1 dB point or first rating, outside CI
power_curve: python layout
	python3 sweeps/sweeps.py power_curve -j 4

# device ratings in each control state at every crossing of process, supplies and temperature, outside CI
states: python layout
	python3 sweeps/sweeps.py states -j $(JOBS)

# receive figures with 100 and 200 fF of ESD capacitance at ANT, outside CI
esd: python layout
	signoff sim sweeps/sweeps.toml rx_esd --corner $(CORNERS) --samples 0 --at cesd=100f,200f --out build/esd -j 4

# control pin levels, current and capacitance, outside CI
pins: python layout
	signoff sim sweeps/sweeps.toml pins --corner $(CORNERS) --samples 0 --out build/pins -j 4

# run the model bench with transistor points at 12, 14 and 16 dBm at every corner, outside CI
CORNERS := tt,ss_cold,ss_hot,ff_hot
model_curve: python layout
	OTTIS_TRANSISTOR_POWERS=12,14,16 signoff sim $(CONFIG) model --corner $(CORNERS) --samples 0 \
		--out build/model_curve -j 4

# make the datasheet's plots from the model curve run and one run of the other benches
plots: model_curve
	signoff sim $(CONFIG) rx tx model_small --corner $(CORNERS) --samples 0 --out build/plots/sp -j 4
	signoff sim $(CONFIG) switching --corner tt --samples 0 --out build/plots/switching
	python3 doc/plots.py build/plots/sp build/model_curve build/plots/switching \
		--run "signoff sim and make model_curve at $$(git rev-parse --short HEAD)" \
		--switching-run "signoff sim switching at tt at $$(git rev-parse --short HEAD)"

# run TX loss and isolation with 0, 0.1 and 0.3 nH of common ground at tt and ss_hot, outside CI
GROUND_RUN := signoff sim $(CONFIG) tx --corner tt,ss_hot --samples 0 --at lground=0,1e-10,3e-10 --out build/ground -j 2
ground: python layout
	$(GROUND_RUN)
	python3 doc/ground.py build/ground/spec/values.csv --corners tt,ss_hot \
		--command "make ground ($(GROUND_RUN))" --run "$$(git rev-parse --short HEAD)"

# measure LU.b and the wide-line spacing rules on the drawn GDS
rules:
	$(or $(PYTHON_EXE),python3) layout/rules.py build/gds/ottis_core.gds build/gds/ottis_drv.gds build/gds/ottis.gds

# draw the macro and build its own extracted netlists
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
PYTHON_LAYOUT := $(or $(PYTHON_EXE),python3)
CORE_RF := ANT,TX,RX,mid_rx,mid_stx
GROUND := VSS
TOP_RF := ANT,TX,RX,xcore_mid_rx,xcore_mid_stx
TOP_SCHEMATIC := ip/ottis.spice ip/ottis_core.spice ip/ottis_drv.spice ip/ottis_ctrl.spice ip/ottis_ls.spice ip/ottis_sense.spice ip/ottis_vgh.spice
# The kit's PCell library writes each preprocessed module to $TMPDIR under a
# fixed name and deletes it after loading, so two layout builds at once (the
# planted faults run in parallel) break each other unless each has its own.
LAYOUT_TMP := $(abspath build/tmp)
LAYOUT_ENV := KLAYOUT_PATH=$(KLAYOUT_PATH) TMPDIR=$(LAYOUT_TMP)
layout:
	mkdir -p $(LAYOUT_TMP)
	$(LAYOUT_ENV) klayout -zz -r layout/core.py
	$(LAYOUT_ENV) klayout -zz -r layout/drivers.py
	$(LAYOUT_ENV) klayout -zz -r layout/top.py
	TMPDIR=$(LAYOUT_TMP) $(PYTHON_LAYOUT) layout/extract.py --cell ottis_core --gds build/gds/ottis_core.gds \
		--schematic ip/ottis_core.spice --rf $(CORE_RF) --ground $(GROUND) --output build/extracted/ottis_core.spice
	mkdir -p build/extract
	cat $(TOP_SCHEMATIC) > build/extract/ottis.schematic.spice
	TMPDIR=$(LAYOUT_TMP) $(PYTHON_LAYOUT) layout/extract.py --cell ottis --gds build/gds/ottis.gds \
		--schematic build/extract/ottis.schematic.spice --rf $(TOP_RF) --ground $(GROUND) --output build/extracted/ottis.spice

# run the whole sign-off
signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build spec
