* gate_bulk.spice : an nfet whose gate-bulk alone passes 1.98 V
.subckt pipsah_tha vinp vinn voutp voutn vcm clk vdd vss
XM1 vinp vinn vinp vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
r2 voutp vss 100k
r3 voutn vss 100k
.ends pipsah_tha
