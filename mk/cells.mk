# leaf-cell netlists from the xschem schematics

XSCHEM ?= xschem
CELL_RC := cells/xschemrc
CELL_SCHEMATICS := $(wildcard cells/*.sch)
CELL_NETLISTS := $(CELL_SCHEMATICS:cells/%.sch=build/cells/%.spice)

# xschem will not start without HOME and its .xschem folder in it
CELL_HOME := $(if $(HOME),$(HOME),$(CURDIR)/build/home)

.PHONY: cells
cells: $(CELL_NETLISTS)

build/cells:
	mkdir -p $@

# Undo is kept in memory, because xschem's undo files on disk clash when several
# netlisters start in one second (make -j).
build/cells/%.spice: cells/%.sch cells/%.sym $(CELL_RC) mk/cells.mk | build/cells
	@mkdir -p "$(CELL_HOME)/.xschem"
	@rm -f $@ $@.tmp
	HOME="$(CELL_HOME)" $(XSCHEM) -n -s -q -x -l $@.log --rcfile $(CELL_RC) --tcl 'set undo_type memory' \
	  -o $(CURDIR)/build/cells -N $*.spice.tmp $< </dev/null \
	  || { grep -E '^(Error|Warning)' $@.log >&2; echo "$<: xschem failed, see $@.log" >&2; exit 1; }

# ports in the symbol's order
	@ports=$$(sed -n 's/^B 5 .*[{ ]name=\([^ }]*\).*/\1/p' cells/$*.sym | tr '\n' ' '); \
	  subckt=$$(sed -n 's/^\**\.subckt $* //p' $@.tmp); \
	  if [ "$$(echo $$subckt)" != "$$(echo $$ports)" ]; then \
	    echo "$@: .subckt $* has ports '$$subckt', the symbol has '$$ports'" >&2; exit 1; \
	  fi

# explicit junction geometry on every MOS
	@awk '/ sg13_lv_[np]mos / && !(/ as=/ && / ad=/ && / ps=/ && / pd=/) || / (as|ad|ps|pd)=0( |$$)/ { \
	    print FILENAME ": " $$1 " needs nonzero as, ad, ps and pd" > "/dev/stderr"; bad = 1 } \
	  END { exit bad }' $@.tmp

	@mv $@.tmp $@
