* An instance of a subcircuit that neither this netlist nor the kit defines
x1 a y vss nosuchcell
