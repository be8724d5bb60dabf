FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
ROOT     := $(abspath $(FLOW_DIR)/..)
KIT_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = jolmix_ctrl
export DESIGN_NICKNAME = jolmix_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES = $(addprefix $(ROOT)/rtl/jolmix_ctrl,_synchroniser.sv _serial.sv _decode.sv \
                         _hop.sv _search.sv .sv)
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# synthesis for leakage (synth.tcl): flow.sh writes SYNTH_LIB, a run-time copy of the slow
# library whose areas are the fast corner's leakage; the clock's 10 ns less 2 ns for wires
export SYNTH_SCRIPT           = $(FLOW_DIR)/synth.tcl
export SYNTH_LIB              = $(WORK_HOME)/synth.lib
export ABC_CLOCK_PERIOD_IN_PS = 8000

# leaky cells out of reach of synthesis and the resizer (ha and fa leak 9 nA, mux4 17 nA)
STRONG := $(foreach cell,buf clkbuf inv clkinv bufinv bufbuf,$(addprefix $(cell)_,6 8 12 16))
export DONT_USE_CELLS += $(addprefix sky130_fd_sc_hd__,$(STRONG)) \
                         sky130_fd_sc_hd__xor3_* sky130_fd_sc_hd__xnor3_* sky130_fd_sc_hd__fa_* \
                         sky130_fd_sc_hd__fah* sky130_fd_sc_hd__ha_* sky130_fd_sc_hd__mux4_* \
                         sky130_fd_sc_hd__dlygate4sd1_1 sky130_fd_sc_hd__clkdlybuf4s15_* \
                         sky130_fd_sc_hd__dlymetal6s*
# no clock tree (cts.tcl); placement not timing driven and no port buffers: both buffer nets that
# need none at 100 MHz
export PRE_CTS_TCL       = $(FLOW_DIR)/cts.tcl
export GPL_TIMING_DRIVEN = 0
export DONT_BUFFER_PORTS = 1

# slow: the lowest supply and the larger delays; fast: the leakage corner
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.2

# a small block: give the die or the straps stop it (PDN-0185)
export DIE_AREA  = 0 0 120 120
export CORE_AREA = 10 10 110 110
export PLACE_DENSITY = 0.5

# supply pins vddd and vssd: a run-time copy of the platform's grid script
export PDN_TCL           = $(WORK_HOME)/pdn.tcl
export PWR_NETS_VOLTAGES = vddd 1.8
export GND_NETS_VOLTAGES = vssd 0.0
