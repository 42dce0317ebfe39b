NGSPICE ?= ngspice
COSIM_DIR := build/cosim
RTL := rtl/cal_sar_cosim.sv rtl/cal_sar.sv

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/anstil.toml

.PHONY: all cosim test check typical comparator trim_dac clean

all: cosim

# TESTS AND SIGN-OFF
# check is the project's test command: unit tests of the measurement code, then the whole sign-off.
test:
	$(PYTHON) -m pytest -q tests

check: cosim test
	status=0; $(SIGNOFF) run $(CONFIG) || status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# WHOLE FRONT END AT TYPICAL
typical: cosim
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

# COMPARATOR BENCH
# Each corner runs in its own folder, which holds the kit's .spiceinit and
# the corner's models, temperature and supply for the deck to include.
COMPARATOR_CORNERS := tt cold fast
corner_tt := mos_tt res_typ cap_typ 27 1.2
corner_cold := mos_ss res_wcs cap_wcs -20 1.08
corner_fast := mos_ff res_bcs cap_bcs -20 1.32

comparator: $(addprefix comparator-,$(COMPARATOR_CORNERS))

comparator-%: benches/comparator.sp cells/comparator.spice
	mkdir -p build/comparator/$*
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/comparator/$*/
	printf '.lib cornerMOSlv.lib %s\n.lib cornerRES.lib %s\n.lib cornerCAP.lib %s\n.temp %s\n.param vdd=%s\n.options method=gear reltol=1e-4\n' \
		$(corner_$*) > build/comparator/$*/corner.spice
	cd build/comparator/$* && PDK=ihp-sg13g2 $(NGSPICE) -b $(CURDIR)/benches/comparator.sp > run.log 2>&1
	grep -E '^[a-z_]+ = ' build/comparator/$*/run.log | sed 's/^/$* /'

# TRIM DAC BENCH
trim_dac: benches/trim_dac.sp cells/bias_mirror.spice cells/trim_dac.spice
	mkdir -p build/trim_dac
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/trim_dac/
	cd build/trim_dac && PDK=ihp-sg13g2 $(NGSPICE) -b $(CURDIR)/benches/trim_dac.sp > run.log 2>&1
	grep -E '^[a-z_0-9]+ += ' build/trim_dac/run.log

clean:
	rm -rf build
