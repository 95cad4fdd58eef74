# Conversion control, from RTL to a gate netlist on kit cells and its Icarus build

LOGIC_BUILD := build/adc_ctrl
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
STDCELL_LIBERTY := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
STDCELL_VERILOG := $(STDCELL)/verilog/sg13g2_stdcell.v $(STDCELL)/verilog/sg13g2_udp.v

.PHONY: logic
logic: $(LOGIC_BUILD)/adc_ctrl.vvp

# Yosys scripts cannot read PDK_ROOT, so the script finds the Liberty through this link.
$(LOGIC_BUILD)/stdcell_typ.lib: $(STDCELL_LIBERTY)
	@mkdir -p $(@D)
	ln -sf $< $@

# abc hangs when TMPDIR is long, so yosys gets a short one.
$(LOGIC_BUILD)/adc_ctrl.v: rtl/adc_ctrl.sv synth/adc_ctrl.ys $(LOGIC_BUILD)/stdcell_typ.lib
	TMPDIR=/tmp yosys -q -l $(LOGIC_BUILD)/yosys.log -s synth/adc_ctrl.ys

# gate netlist for the hits bench's d_cosim
# Icarus prints a 'sorry' for every ifnone edge path in the kit's models, whose delays are all
# zero, so its messages go to a log that is shown when the build fails. The kit's files come
# first so that the netlist takes their 1 ns/10 ps timescale.
$(LOGIC_BUILD)/adc_ctrl.vvp: $(LOGIC_BUILD)/adc_ctrl.v $(STDCELL_VERILOG)
	iverilog -s adc_ctrl -o $@ $(STDCELL_VERILOG) $< 2> $(LOGIC_BUILD)/iverilog.log \
	  || { cat $(LOGIC_BUILD)/iverilog.log >&2; rm -f $@; exit 1; }
