* a netlist cut short before its subcircuit line
X0 a a cap_cmim l=2u w=18.93u
