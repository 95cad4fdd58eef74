# Conversion control, from RTL to a SPICE subcircuit of kit cells

PYTHON ?= python3

LOGIC_BUILD := build/adc_ctrl
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
STDCELL_LIBERTY := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
STDCELL_SPICE := $(STDCELL)/spice/sg13g2_stdcell.spice

.PHONY: logic
logic: $(LOGIC_BUILD)/adc_ctrl.spice

# Yosys scripts cannot read PDK_ROOT, so the script finds the Liberty through this link.
$(LOGIC_BUILD)/stdcell_typ.lib: $(STDCELL_LIBERTY)
	@mkdir -p $(@D)
	ln -sf $< $@

# abc hangs when TMPDIR is long, so yosys gets a short one.
$(LOGIC_BUILD)/adc_ctrl.v: rtl/adc_ctrl.sv synth/adc_ctrl.ys $(LOGIC_BUILD)/stdcell_typ.lib
	TMPDIR=/tmp yosys -q -l $(LOGIC_BUILD)/yosys.log -s synth/adc_ctrl.ys

$(LOGIC_BUILD)/adc_ctrl.spice: $(LOGIC_BUILD)/adc_ctrl.v scripts/netlist_spice.py $(STDCELL_SPICE)
	$(PYTHON) scripts/netlist_spice.py $< --kit $(STDCELL_SPICE) -o $@
