* finger case: an instance of a subcircuit the netlist lacks
.subckt pipsah_tha a vss
X1 a vss hlaf
.ends pipsah_tha
