# Layouts drawn by Magic Tcl scripts, written to build/layout as GDS

MAGIC ?= magic
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))

.PHONY: layout
layout: $(LAYOUTS)
all: layout

# Magic exits 0 when a Tcl error stops the script, so the log and the GDS are checked.
build/layout/%.gds: layout/%.tcl mk/layout.mk
	@mkdir -p $(@D)
	@rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) $< </dev/null > $(@D)/$*.log 2>&1 \
	  || { cat $(@D)/$*.log >&2; rm -f $@; exit 1; }
	@if grep -q '^Error' $(@D)/$*.log || [ ! -s $@ ]; then \
	  grep -A 5 '^Error' $(@D)/$*.log >&2; echo "$<: no layout written, see $(@D)/$*.log" >&2; rm -f $@; exit 1; \
	fi
	@grep 'Magic DRC' $(@D)/$*.log

# pictures for the documents, committed
doc/%_layout.png: build/layout/%.gds scripts/layout_png.py
	$(PYTHON) scripts/layout_png.py $< $@
