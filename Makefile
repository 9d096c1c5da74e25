include mk/netlist.mk
