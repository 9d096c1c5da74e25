include mk/netlist.mk

CONFIG ?= signoff/pixel.toml
BENCH ?= function
CORNER ?= tt

.PHONY: all sim demo test signoff
all: netlists

# one bench at one corner, nominal devices
sim: netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

# the pixel answering a -6 % step at tt, with its event trace
demo: netlists
	signoff sim $(CONFIG) function --corner tt --samples 0
	@grep '^trace' build/signoff/pixel.sim.function/spec/function/tt_iph_2e-11/run.log

test: netlists
	tclsh tests/run.tcl

signoff: netlists
	signoff run $(CONFIG)
