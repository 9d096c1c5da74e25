include mk/netlist.mk

CONFIG ?= signoff/pixel.toml
BENCH ?= function
CORNER ?= tt

.PHONY: all sim demo test signoff layout extracted layout-png crossings crossed model-sweep datasheet mismatch freq window por plots solver
all: netlists layout extracted

PYTHON_EXE ?= /opt/eda/bin/python
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# the drawn pixel; Magic writes its scratch files beside the GDS
layout: build/layout/pixel.gds

build/layout/pixel.gds: layout/pixel.tcl
	@mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGIC_RC) $(abspath layout/pixel.tcl) > magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	@test -s $@ || { echo "$@: not written" >&2; tail -20 $(@D)/magic.log; exit 1; }

# the extracted pixel that the benches simulate: Magic's netlist, by the sign-off's own
# extraction, less the MIM dummies whose plates are one net (layout/shorted.tcl says why)
extracted: build/extracted/pixel_sim.spice

build/extracted/pixel_sim.spice: build/layout/pixel.gds build/netlist/pixel.spice layout/shorted.tcl
	signoff extract signoff/pixel_drawn.toml pixel
	tclsh layout/shorted.tcl build/extracted/pixel.spice $@

# the layout picture in doc/
layout-png: build/layout/pixel.gds
	$(PYTHON_EXE) layout/plot.py $< doc/pixel_layout.png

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

# rows 2, 4 and 5 at every crossing of supply and temperature, outside CI; results in runs/crossings.txt
crossings: netlists extracted
	tclsh runs/crossings.tcl $(SWEEP_JOBS)

# each block's shortest bench at the crossed corners, outside CI; results in runs/crossed.txt
crossed: netlists extracted
	tclsh runs/crossed.tcl $(SWEEP_JOBS)

# the model's threshold against photocurrent at each corner, outside CI; results in runs/model_sweep.txt
model-sweep: netlists extracted
	tclsh runs/model_sweep.tcl

# the datasheet's characteristics table from the last `make signoff`; RUN names that run
RUN ?= the last run in build/signoff/pixel
datasheet:
	tclsh doc/datasheet.tcl "$(RUN)"

# sweeps for the datasheet, outside CI; results in runs/, plots in doc/
SWEEP_JOBS ?= 3

# the threshold bench at the three corners under a second solver setting, the trapezoidal rule in
# place of Gear's; the comparison in runs/solver.txt
solver: netlists extracted
	tclsh runs/solver.tcl $(SWEEP_JOBS)

# row 3's OFF threshold sample by sample, extracted and schematic (about 124 threshold runs)
mismatch: netlists extracted
	tclsh runs/mismatch.tcl $(SWEEP_JOBS)

# the front end's response from the light to vsf at the three corners, extracted and schematic
freq: netlists extracted
	tclsh runs/freq.tcl $(SWEEP_JOBS)

# row 2's steps on the extracted pixel from 2 pA to 2 nA, each corner with its own Vs
window: netlists extracted
	tclsh runs/window.tcl $(SWEEP_JOBS)

# the shortest power-on hold of ack, at 20 pA and at each corner's low end of the window
por: netlists extracted runs/window.txt
	tclsh runs/por.tcl $(SWEEP_JOBS)

# the datasheet's plots from the recorded runs; runs/plot.py needs matplotlib
plots: doc/freq_response.png doc/mismatch_off.png doc/threshold_iph.png

doc/freq_response.png: runs/freq_response.txt runs/plot.py
	python3 runs/plot.py freq $< $@

doc/mismatch_off.png: runs/mismatch_off.txt runs/plot.py
	python3 runs/plot.py mismatch $< $@

doc/threshold_iph.png: runs/model_sweep.txt runs/plot.py
	python3 runs/plot.py threshold $< $@
