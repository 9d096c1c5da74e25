NETLIST_CELLS := photoreceptor preamp sf diffamp cmp_aer
NETLIST_DIR   := build/netlist
NETLISTS      := $(NETLIST_CELLS:%=$(NETLIST_DIR)/%.spice)

XSCHEM    ?= xschem
XSCHEM_RC := cells/xschemrc
PDK_ROOT  ?= /opt/pdk

.PHONY: netlists
netlists: $(NETLISTS) $(NETLIST_DIR)/pixel.spice

# the whole pixel with its leaves, for LVS and the extracted benches
$(NETLIST_DIR)/pixel.spice: cells/pixel.spice $(NETLISTS)
	cat $^ > $@

# xschem exits 1 with no netlist where HOME has no .xschem
$(NETLIST_DIR)/%.spice: cells/%.sch cells/%.sym $(XSCHEM_RC)
	@mkdir -p $(@D) $$HOME/.xschem
	@rm -f $@
	PDK_ROOT=$(PDK_ROOT) PDK=ihp-sg13g2 $(XSCHEM) -n -s -q -x \
	  --rcfile $(XSCHEM_RC) --tcl 'set undo_type memory' \
	  -o $(abspath $(@D)) -N $(@F) $<
	@grep -qi '^\**\.subckt $* ' $@ || { echo "$@: no .subckt $*" >&2; rm -f $@; exit 1; }
