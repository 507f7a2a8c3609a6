* finger case: a subcircuit that places itself
.subckt pipsah_tha a vss
X1 a vss half
.ends pipsah_tha

.subckt half in vss
X1 in vss half
.ends half
