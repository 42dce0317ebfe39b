NGSPICE ?= ngspice
COSIM_DIR := build/cosim
RTL := rtl/cal_sar_cosim.sv rtl/cal_sar.sv

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/anstil.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all cosim test check typical comparator trim_dac logic flow clean

all: cosim

# TESTS AND SIGN-OFF
# check is the project's test command: the layout and the co-simulation library from source, the unit
# tests, the space beside wide metal in every leaf, then the whole sign-off of every configuration in signoff/.
test: layout
	$(PYTHON) -m pytest -q tests

check: cosim layout test
	status=0; $(MAKE) --no-print-directory wide_space || status=1; \
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	echo "signoff/pending:"; if [ -s signoff/pending ]; then cat signoff/pending; else echo "no open row"; fi; exit $$status

# WHOLE FRONT END AT TYPICAL
# Every bench of the front end simulates the extracted core, so each target that simulates builds the layout.
typical: cosim layout
	$(SIGNOFF) sim $(CONFIG) cal --corner tt --samples 0
	$(SIGNOFF) sim $(CONFIG) function --corner tt --samples 0

# CO-SIMULATION LIBRARY
# vlnggen names its library after the first .v file on its command line.
# With only .sv files the name is empty, so it writes .so, renamed here.
cosim: $(COSIM_DIR)/cal_sar_cosim.so

$(COSIM_DIR)/cal_sar_cosim.so: $(RTL)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && $(NGSPICE) vlnggen -- -Wall --top-module cal_sar_cosim $(addprefix $(CURDIR)/,$(RTL))
	mv $(COSIM_DIR)/.so $@

# LOGIC BENCH AND RESET TEST
# The self-checking bench of cal_sar in Verilator and its reset test in Icarus, built under build/logic.
logic:
	$(PYTHON) -m anstil.logic_bench

# OPENROAD FLOW OF THE LOGIC
# cal_sar from RTL to a routed GDS on ihp-sg13g2, under build/flow.
flow:
	flow/run.sh

# BLOCK BENCHES
# The trim DAC's transfer bench runs on the schematics of trim_dac and bias_mirror, because it reads the saturation of
# named devices. Each corner runs in its own folder, which holds the kit's .spiceinit and the corner's models,
# temperature and supply for the deck to include.
corner_tt := mos_tt res_typ cap_typ 27 1.2
corner_slow := mos_ss res_wcs cap_wcs 85 1.08
corner_cold := mos_ss res_wcs cap_wcs -20 1.08
corner_fast := mos_ff res_bcs cap_bcs -20 1.32
CORNER_FORMAT := '.lib cornerMOSlv.lib %s\n.lib cornerRES.lib %s\n.lib cornerCAP.lib %s\n.temp %s\n.param vdd=%s\n.options method=gear reltol=1e-4\n'

# The comparator alone on its extraction at the four corners, through its own configuration.
comparator: layout
	$(SIGNOFF) sim signoff/comparator.toml comparator --corner tt,slow,cold,fast --samples 0 -j 2

TRIM_DAC_CORNERS := tt slow cold fast

trim_dac: $(addprefix trim_dac-,$(TRIM_DAC_CORNERS))

trim_dac-%: benches/trim_dac.sp cells/bias_mirror.spice cells/trim_dac.spice
	mkdir -p build/trim_dac/$*
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/trim_dac/$*/
	printf $(CORNER_FORMAT) $(corner_$*) > build/trim_dac/$*/corner.spice
	cd build/trim_dac/$* && PDK=ihp-sg13g2 $(NGSPICE) -b $(CURDIR)/benches/trim_dac.sp > run.log 2>&1
	grep -E '^[a-z_0-9]+ += ' build/trim_dac/$*/run.log | sed 's/^/$* /'

# CORNER CROSSINGS
# Outside CI. Each block's shortest bench runs once at each crossing of the ranges through crossings/anstil.toml,
# on the extracted leaves, and the DAC's transfer bench here on the schematic at the same corners (hbt follows res).
# A failed run is reported as failed, so every step goes on past it.
CROSSINGS := ss_low_hot_bcs ff_high_cold_wcs ff_low_hot_bcs ff_high_hot_bcs ss_high_cold_typ sf_low_hot_typ fs_low_cold_typ
corner_ss_low_hot_bcs := mos_ss res_bcs cap_bcs 85 1.08
corner_ff_high_cold_wcs := mos_ff res_wcs cap_wcs -20 1.32
corner_ff_low_hot_bcs := mos_ff res_bcs cap_bcs 85 1.08
corner_ff_high_hot_bcs := mos_ff res_bcs cap_bcs 85 1.32
corner_ss_high_cold_typ := mos_ss res_typ cap_typ -20 1.32
corner_sf_low_hot_typ := mos_sf res_typ cap_typ 85 1.08
corner_fs_low_cold_typ := mos_fs res_typ cap_typ -20 1.08

.PHONY: crossings
crossings: cosim layout
	rm -rf build/crossings $(addprefix build/trim_dac/,$(CROSSINGS))
	mkdir -p build/crossings runs
	-$(SIGNOFF) sim crossings/anstil.toml ac loop noise sat thd powerdown dac comparator extend_dark extend_thd -j 2 --out build/crossings/front_end > build/crossings/front_end.log 2>&1
	-$(SIGNOFF) sim crossings/anstil.toml cal --at idark=0,2e-6 -j 2 --out build/crossings/cal > build/crossings/cal.log 2>&1
	-$(MAKE) -k -j 2 $(addprefix trim_dac-,$(CROSSINGS)) > build/crossings/blocks.log 2>&1
	$(PYTHON) crossings/report.py > runs/crossings.md

# RECORDS
# Outside CI. The model's THD against amplitude and its calibration residue against dark current at every corner,
# each with a few transistor runs beside it, the curves of the datasheet, and the offset samples of the last
# sign-off, all under runs/. A failed run stays in its record as a failed row, so every signoff step goes on past
# one, and the record's writer then exits non-zero.
RECORDS := build/records
RECORD_MODEL = $(SIGNOFF) sim $(CONFIG) model --corner tt,slow,cold,fast -j 2 --out $(RECORDS)/model
RECORD_MODEL_LOW = $(SIGNOFF) sim $(CONFIG) model --corner tt --at vdd=1.08 --at temp=-20 --out $(RECORDS)/model_low
# Above 60 uA p-p the mean follows the swing, so that the photocurrent never goes below zero.
RECORD_THD = $(SIGNOFF) sim $(CONFIG) thd --corner tt,cold --at vdd=1.08 --at temp=-20 -j 2
RECORD_THD_30 = $(RECORD_THD) --at swing=10e-6,20e-6,40e-6,60e-6 --at mean=30e-6 --out $(RECORDS)/thd_mean_30u
RECORD_THD_40 = $(RECORD_THD) --at swing=80e-6 --at mean=40e-6 --out $(RECORDS)/thd_mean_40u
# slow at its own 85 C, where the output's headroom is least
RECORD_THD_SLOW = $(SIGNOFF) sim $(CONFIG) thd --corner slow --at vdd=1.08 --at temp=85 -j 2
RECORD_THD_SLOW_30 = $(RECORD_THD_SLOW) --at swing=10e-6,20e-6,40e-6,60e-6 --at mean=30e-6 --out $(RECORDS)/thd_slow_mean_30u
RECORD_THD_SLOW_40 = $(RECORD_THD_SLOW) --at swing=80e-6 --at mean=40e-6 --out $(RECORDS)/thd_slow_mean_40u
RECORD_CAL = $(SIGNOFF) sim $(CONFIG) cal --corner tt --samples 0 --at idark=0,0.5e-6,1e-6,1.5e-6,2e-6 -j 2 --out $(RECORDS)/cal
# The noise bench's deck with its spectrum written out, as a bench of a configuration that adds it to $(CONFIG).
RECORD_NOISE = $(SIGNOFF) sim $(RECORDS)/records.toml noise_density --corner tt,slow,cold,fast -j 2 --out $(RECORDS)/noise_density
RECORD_WRITE = $(PYTHON) -m anstil.records

.PHONY: record_models dynamic_range calibration curves mode_curve signoff_record plots records

records: dynamic_range calibration curves mode_curve views fault_model noise_split signoff_record plots

record_models: layout
	rm -rf $(RECORDS)/model $(RECORDS)/model_low
	mkdir -p $(RECORDS) runs
	-$(RECORD_MODEL) > $(RECORDS)/model.log 2>&1
	-$(RECORD_MODEL_LOW) > $(RECORDS)/model_low.log 2>&1

dynamic_range: layout record_models
	rm -rf $(RECORDS)/thd_mean_30u $(RECORDS)/thd_mean_40u $(RECORDS)/thd_slow_mean_30u $(RECORDS)/thd_slow_mean_40u
	-$(RECORD_THD_30) > $(RECORDS)/thd_mean_30u.log 2>&1
	-$(RECORD_THD_40) > $(RECORDS)/thd_mean_40u.log 2>&1
	-$(RECORD_THD_SLOW_30) > $(RECORDS)/thd_slow_mean_30u.log 2>&1
	-$(RECORD_THD_SLOW_40) > $(RECORDS)/thd_slow_mean_40u.log 2>&1
	$(RECORD_WRITE) dynamic_range $(RECORDS) --out runs/dynamic_range.csv \
	  --ran "$(RECORD_MODEL)" --ran "$(RECORD_MODEL_LOW)" --ran "$(RECORD_THD_30)" --ran "$(RECORD_THD_40)" \
	  --ran "$(RECORD_THD_SLOW_30)" --ran "$(RECORD_THD_SLOW_40)"

calibration: cosim layout record_models
	rm -rf $(RECORDS)/cal
	-$(RECORD_CAL) > $(RECORDS)/cal.log 2>&1
	$(RECORD_WRITE) calibration $(RECORDS) --out runs/calibration.csv --ran "$(RECORD_MODEL)" --ran "$(RECORD_CAL)"

curves: layout record_models
	rm -rf $(RECORDS)/noise_density
	printf 'include = "$(CONFIG)"\n\n[[bench]]\nname = "noise_density"\ncommand = "$(RECORD_WRITE) noise_bench"\ncell = ["tia_core", "bias_mirror", "trim_dac", "comparator", "mean_cancel"]\n' > $(RECORDS)/records.toml
	-$(RECORD_NOISE) > $(RECORDS)/noise_density.log 2>&1
	$(RECORD_WRITE) curves $(RECORDS) --out runs/zt_curves.csv runs/noise_density.csv \
	  --ran "$(RECORD_MODEL)" --ran "$(RECORD_NOISE)"

# The short benches at every corner on each view, for the datasheet's tables: every leaf's extraction, then the
# schematic. The model bench runs on each, so its figures come too. Each view's printed figures go to runs/views.txt.
VIEW_BENCHES := ac loop noise thd sat model
VIEW_EXTRACTED = $(SIGNOFF) sim $(CONFIG) $(VIEW_BENCHES) -j 4 --out $(RECORDS)/extracted
VIEW_SCHEMATIC = $(SIGNOFF) sim $(CONFIG) $(VIEW_BENCHES) --schematic -j 4 --out $(RECORDS)/schematic

.PHONY: views
views: layout
	rm -rf $(RECORDS)/extracted $(RECORDS)/schematic
	mkdir -p $(RECORDS) runs
	status=0; \
	$(VIEW_EXTRACTED) > $(RECORDS)/extracted.log 2>&1 || status=1; \
	$(VIEW_SCHEMATIC) > $(RECORDS)/schematic.log 2>&1 || status=1; \
	{ echo "# made by: make views"; echo "# date: $$(date -u '+%Y-%m-%d %H:%M UTC')"; \
	  echo "# view extracted: every leaf (tia_core, bias_mirror, trim_dac, comparator) from its extracted layout"; \
	  echo "# view schematic: every block a schematic"; \
	  echo "# ran: $(VIEW_EXTRACTED)"; echo "# ran: $(VIEW_SCHEMATIC)"; \
	  echo "[extracted]"; cat $(RECORDS)/extracted.log; echo "[schematic]"; cat $(RECORDS)/schematic.log; } > runs/views.txt; \
	exit $$status

# The model at every corner on a copy of the tracked sources with the Cf fault planted and the layout redrawn,
# which shows the fault moving the model's figures.
FAULT_COPY := $(RECORDS)/cf_half_value
FAULT_MODEL = $(SIGNOFF) sim $(CONFIG) model --corner tt,slow,cold,fast -j 2 --out build/fault_model

.PHONY: fault_model
fault_model:
	rm -rf $(FAULT_COPY)
	mkdir -p $(FAULT_COPY) runs
	git ls-files -z | xargs -0 tar -cf - | tar -xf - -C $(FAULT_COPY)
	cd $(FAULT_COPY) && patch -p1 < tests/faults/cf_half_value.patch && $(MAKE) layout > layout.log 2>&1
	# signoff sim exits 1 when a row misses, as model_bw may under the fault, so the record keeps its exit
	# status and the target fails only when a corner printed no model figures.
	status=0; (cd $(FAULT_COPY) && $(FAULT_MODEL) > model.log 2>&1) || status=$$?; \
	{ echo "# made by: make fault_model"; echo "# date: $$(date -u '+%Y-%m-%d %H:%M UTC')"; \
	  echo "# view: model and transistors on the extracted leaves of a copy with tests/faults/cf_half_value.patch applied"; \
	  echo "# ran: patch -p1 < tests/faults/cf_half_value.patch; make layout; $(FAULT_MODEL)"; \
	  echo "# exit status of signoff sim: $$status"; \
	  cat $(FAULT_COPY)/model.log; } > runs/fault_model.txt; \
	for corner in tt slow cold fast; do \
	  grep -q "^model $$corner: .*bw_mhz=" runs/fault_model.txt || { echo "no model figures at $$corner" >&2; exit 1; }; \
	done

# The input noise split by contributor at every corner and crossing: the noise bench's deck with Rf, the DAC
# (with its fixed source and bias) and both swapped in turn for noiseless equivalents, as a bench of configurations
# that add it to $(CONFIG) and to the crossings.
SPLIT_BENCH := '\n[[bench]]\nname = "noise_split"\ncommand = "$(RECORD_WRITE) noise_split"\ncell = ["tia_core", "bias_mirror", "trim_dac", "comparator", "mean_cancel"]\n'
SPLIT_CORNERS = $(SIGNOFF) sim $(RECORDS)/noise_split.toml noise_split --corner tt,slow,cold,fast -j 2 --out $(RECORDS)/noise_split
SPLIT_CROSSINGS = $(SIGNOFF) sim $(RECORDS)/noise_split_crossings.toml noise_split -j 2 --out $(RECORDS)/noise_split_crossings

.PHONY: noise_split
noise_split: layout
	rm -rf $(RECORDS)/noise_split $(RECORDS)/noise_split_crossings
	mkdir -p $(RECORDS) runs
	printf 'include = "$(CONFIG)"\n'$(SPLIT_BENCH) > $(RECORDS)/noise_split.toml
	printf 'include = "crossings/anstil.toml"\n'$(SPLIT_BENCH) > $(RECORDS)/noise_split_crossings.toml
	status=0; \
	$(SPLIT_CORNERS) > $(RECORDS)/noise_split.log 2>&1 || status=1; \
	$(SPLIT_CROSSINGS) > $(RECORDS)/noise_split_crossings.log 2>&1 || status=1; \
	{ echo "# made by: make noise_split"; echo "# date: $$(date -u '+%Y-%m-%d %H:%M UTC')"; \
	  echo "# view: every leaf (tia_core, bias_mirror, trim_dac, comparator) from its extracted layout"; \
	  echo "# band: the noise bench's own, 1 to 120.2 MHz (benches/noise.sp)"; \
	  echo "# rf_na: Rf's strips with the kit's noise switch off (sw_noise=0), same resistance and capacitance"; \
	  echo "# dac_na: the DAC, its fixed source and bias as a noiseless dac_ua into in with dac_ff on in (at 100 MHz)"; \
	  echo "# opamp_na: the op-amp and the rest, by difference; without_rf_and_dac_na is the same run directly"; \
	  echo "# ran: $(SPLIT_CORNERS)"; echo "# ran: $(SPLIT_CROSSINGS)"; \
	  echo "[corners]"; cat $(RECORDS)/noise_split.log; echo "[crossings]"; cat $(RECORDS)/noise_split_crossings.log; \
	} > runs/noise_split.txt; \
	exit $$status

# The figures of the last make check, copied so that the plots draw from runs/ alone.
signoff_record:
	mkdir -p runs
	$(RECORD_WRITE) signoff_values build/signoff/anstil --out runs/signoff_values.csv

plots:
	$(PYTHON) doc/plots.py

# The range mode's out and rssi against the mean photocurrent, as a bench of a configuration that adds it.
RECORD_MODE = $(SIGNOFF) sim $(RECORDS)/mode.toml mode_curve --corner tt,slow,cold,fast -j 2 --out $(RECORDS)/mode_curve

mode_curve: layout
	rm -rf $(RECORDS)/mode_curve
	mkdir -p $(RECORDS) runs
	printf 'include = "$(CONFIG)"\n\n[[bench]]\nname = "mode_curve"\ndeck = "benches/mode_curve.sp"\n' > $(RECORDS)/mode.toml
	-$(RECORD_MODE) > $(RECORDS)/mode_curve.log 2>&1
	$(RECORD_WRITE) mode_curve $(RECORDS) --out runs/mode_curve.csv --ran "$(RECORD_MODE)"

# WHOLE CIRCUIT IN THE RANGE MODE
# Outside CI: the whole circuit with its logic at typical trims at dark, raises extend after done, takes an 80 uA
# mean and settles, then a 10 MHz tone of 140 uA p-p. About half an hour of CPU with the clock running.
EXTEND_FUNCTION = $(SIGNOFF) sim $(RECORDS)/extend.toml extend_function --corner tt --samples 0 --out $(RECORDS)/extend_function

.PHONY: extend_function
extend_function: cosim layout
	rm -rf $(RECORDS)/extend_function
	mkdir -p $(RECORDS) runs
	printf 'include = "$(CONFIG)"\n\n[[bench]]\nname = "extend_function"\ndeck = "benches/extend_function.sp"\npost = "$(PYTHON) -m anstil.thd $$SIGNOFF_DIR/thd.txt"\n' > $(RECORDS)/extend.toml
	$(EXTEND_FUNCTION) > $(RECORDS)/extend_function.log 2>&1
	{ echo "# made by make extend_function on $$(date -u '+%Y-%m-%d %H:%M UTC'): $(EXTEND_FUNCTION)"; \
	  grep '^# \|^Not a sign-off' $(RECORDS)/extend_function.log | sed 's/^/# /'; \
	  grep '^extend_function tt' $(RECORDS)/extend_function.log | sed 's/^extend_function tt: //' | tr ',' '\n' | sed 's/^ //'; \
	} > runs/extend_function.txt
	grep -q '^thd_db' runs/extend_function.txt

# LAYOUT
# Magic and the kit's generators draw each leaf, and KLayout adds EXTBlock over the rppd bodies.
LEAVES := tia_core trim_dac comparator bias_mirror mean_cancel

.PHONY: layout pictures wide_space
layout: $(addprefix build/layout/,$(addsuffix .gds,$(LEAVES)))

build/layout/%.gds: layout/%.py layout/draw.py
	$(PYTHON) layout/$*.py

# Mn.e and Mn.f between two wide shapes, which the kit's deck does not report (signoff/pending).
wide_space: layout
	$(PYTHON) -m anstil.wide_space --report build/layout/wide_space.txt $(addprefix build/layout/,$(addsuffix .gds,$(LEAVES)))

# A picture of each leaf for the README and the datasheet, drawn from its GDS.
pictures: layout
	for leaf in $(LEAVES); do $(PYTHON) layout/picture.py build/layout/$$leaf.gds doc/$${leaf}_layout.png || exit 1; done

clean:
	rm -rf build
