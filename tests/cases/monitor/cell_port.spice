* cell_port.spice : a cell whose port reaches its device through a resistor
.subckt inner a b vss
r1 a n1 100
XM1 n1 b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
.ends inner
.subckt pipsah_tha vinp vinn voutp voutn vcm clk vdd vss
xone mid clk vss inner
r2 vinp mid 1k
r3 voutp vss 100k
r4 voutn vss 100k
.ends pipsah_tha
