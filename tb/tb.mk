# tb targets

COSIM_DIR := build/cosim
COSIM_SOURCES := rtl/thresh_clock_gate.sv rtl/thresh_seq.sv tb/thresh_seq_cosim.sv

.PHONY: cosim

# sequencer library for d_cosim, built by ngspice's vlnggen script
cosim: $(COSIM_DIR)/thresh_seq_cosim.so

# vlnggen names its library after a .v source and, given only .sv files, writes a bare .so, which
# is renamed. The folder is emptied first because vlnggen stops on a stale inputs.h.
$(COSIM_DIR)/thresh_seq_cosim.so: $(COSIM_SOURCES) tb/tb.mk
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice -n vlnggen -- --top-module thresh_seq_cosim \
		$(addprefix $(CURDIR)/,$(COSIM_SOURCES)) </dev/null
	mv $(COSIM_DIR)/.so $@
