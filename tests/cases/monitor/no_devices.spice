* no_devices.spice : wiring only, no kit device
.subckt pipsah_tha vinp vinn voutp voutn vcm clk vdd vss
r1 vinp voutp 1k
r2 vinn voutn 1k
c1 voutp vss 10f
.ends pipsah_tha
