# OGEE_ROOT is the project's root, which `make block` passes.
export PLATFORM = ihp-sg13g2
export DESIGN_NAME = central
export DESIGN_NICKNAME = central
BLOCK = $(OGEE_ROOT)/block/central

# the cells that the block holds until the clock tree step
export CENTRAL_CELLS = dff_tgms_x1 dff_tspc_x1 div2 prbs_xor mux2_ser

# The netlist is structural and goes to the floorplan as it is, because
# synthesis would remove the spare cell and remap the rest.
export SYNTH_NETLIST_FILES = $(BLOCK)/central.v
export SDC_FILE = $(BLOCK)/central.sdc

# the platform drops ADDITIONAL_LIBS, so each corner takes its own
export ADDITIONAL_LEFS = $(foreach cell,$(CENTRAL_CELLS),$(OGEE_ROOT)/lef/$(cell).lef)
export ADDITIONAL_GDS = $(foreach cell,$(CENTRAL_CELLS),$(OGEE_ROOT)/build/gds/$(cell).gds)
export ADDITIONAL_TYP_LIBS = $(OGEE_ROOT)/lib/ogee_central_typ_1p20V_27C.lib
export ADDITIONAL_SLOW_LIBS = $(OGEE_ROOT)/lib/ogee_central_slow_1p08V_125C.lib

# Set here so that the caller's environment cannot move them: the
# platform's placement density, and the variant that names the results' folder.
export PLACE_DENSITY = 0.65
export FLOW_VARIANT = base

# core edges on the 0.48 um site grid and the 3.78 um row pitch
export DIE_AREA = 0 0 160 160
export CORE_AREA = 17.76 18.9 142.08 139.86

export MAKE_TRACKS = $(BLOCK)/tracks.tcl
export PRE_FLOORPLAN_TCL = $(BLOCK)/hold.tcl
export PRE_CTS_TCL = $(BLOCK)/release.tcl

# plain fill cells only, never the platform's decap cells (rule M1.b)
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
