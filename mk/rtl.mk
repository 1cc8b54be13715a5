RTL_MK := $(abspath $(lastword $(MAKEFILE_LIST)))
RTL_ROOT := $(abspath $(dir $(RTL_MK))..)
COSIM_DIR := $(RTL_ROOT)/build/cosim
COSIM_LIB := $(COSIM_DIR)/wl_cal_cosim.so
COSIM_SOURCES := $(RTL_ROOT)/rtl/wl_cal_cosim.v $(RTL_ROOT)/rtl/wl_cal.sv

.PHONY: cosim cosim-clean

cosim: $(COSIM_LIB)

# VERILATOR LIBRARY FOR D_COSIM
# vlnggen writes the library and its object folder into the current folder and
# refuses to run beside a stale inputs.h, so it runs in a fresh work folder.
# ngspice exits 0 even when the build fails, so the library is checked before
# it is moved into place.
$(COSIM_LIB): $(COSIM_SOURCES) $(RTL_MK)
	rm -rf $(COSIM_DIR)/work
	mkdir -p $(COSIM_DIR)/work
	cd $(COSIM_DIR)/work && ngspice vlnggen $(COSIM_SOURCES) < /dev/null > $(COSIM_DIR)/vlnggen.log 2>&1
	@test -f $(COSIM_DIR)/work/wl_cal_cosim.so || { tail -n 30 $(COSIM_DIR)/vlnggen.log; echo "vlnggen failed, see $(COSIM_DIR)/vlnggen.log"; exit 1; }
	mv $(COSIM_DIR)/work/wl_cal_cosim.so $@
	rm -rf $(COSIM_DIR)/work

cosim-clean:
	rm -rf $(COSIM_DIR)
