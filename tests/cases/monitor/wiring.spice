* wiring.spice : an nfet on gp beside extraction-style R and C cards
.subckt pipsah_tha vinp vinn voutp voutn vcm clk vdd vss
XM1 vinp gp voutp vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
r1 clk gp 1k
c1 gp vss 10f
c2 vdd vss 5f
r2 voutp vss 100k
r3 voutn vss 100k
.ends pipsah_tha
