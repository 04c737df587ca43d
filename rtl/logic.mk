# sakmod_logic builds: XSPICE gate netlist, standard-cell netlist

LOGIC_DIR := $(BUILD)/logic
LOGIC_SOURCE := rtl/sakmod_logic.sv
STDCELL_DIR := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
STDCELL_SPICE := $(STDCELL_DIR)/spice/sg13g2_stdcell.spice
STDCELL_TYP_LIB := $(STDCELL_DIR)/lib/sg13g2_stdcell_typ_1p20V_25C.lib

logic: $(LOGIC_DIR)/sakmod_logic_gates.spice $(LOGIC_DIR)/sakmod_logic_cells.spice

# generic gates for the whole-circuit benches
$(LOGIC_DIR)/sakmod_logic_gates.v: $(LOGIC_SOURCE) rtl/synth_gates.tcl
	@mkdir -p $(LOGIC_DIR)
	cd $(LOGIC_DIR) && TMPDIR=/tmp SOURCE=$(CURDIR)/$(LOGIC_SOURCE) \
	  NETLIST=$(CURDIR)/$@ yosys -q -l synth_gates.log -c $(CURDIR)/rtl/synth_gates.tcl

# XSPICE primitives with bridges and kit buffers
$(LOGIC_DIR)/sakmod_logic_gates.spice: $(LOGIC_DIR)/sakmod_logic_gates.v rtl/logic_spice.tcl
	tclsh rtl/logic_spice.tcl gates $< $(STDCELL_SPICE) $@

# standard-cell netlist at the typical Liberty corner
$(LOGIC_DIR)/sakmod_logic_cells.v: $(LOGIC_SOURCE) rtl/synth.tcl
	@mkdir -p $(LOGIC_DIR)
	cd $(LOGIC_DIR) && TMPDIR=/tmp LIBERTY=$(STDCELL_TYP_LIB) SOURCE=$(CURDIR)/$(LOGIC_SOURCE) \
	  NETLIST=$(CURDIR)/$@ yosys -q -l synth.log -c $(CURDIR)/rtl/synth.tcl

$(LOGIC_DIR)/sakmod_logic_cells.spice: $(LOGIC_DIR)/sakmod_logic_cells.v rtl/logic_spice.tcl
	tclsh rtl/logic_spice.tcl cells $< $(STDCELL_SPICE) $@
