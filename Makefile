NGSPICE ?= ngspice
COSIM_DIR := build/cosim
RTL := rtl/cal_sar_cosim.sv rtl/cal_sar.sv

.PHONY: all cosim comparator clean

all: cosim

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

clean:
	rm -rf build
