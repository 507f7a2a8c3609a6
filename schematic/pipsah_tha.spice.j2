* ---------------------------------------------------------------------------
* pipsah_tha.spice.j2 : bootstrapped track-and-hold schematic
* ---------------------------------------------------------------------------
.subckt pipsah_tha vinp vinn voutp voutn vcm clk vdd vss

* internal rail vddi
XRAIL vdd vddi vss tha_rail

* clk divider and non-overlapping clock generator
XCLOCK clk clkd ph1 ph1b ph1e ph1eb ph2 ph2b vddi vss tha_clock

* input switches and boost circuits
XBOOTP vinp bp gp btp bbp dp kgp rstp ph1 ph1b vddi vss tha_bootstrap
XBOOTN vinn bn gn btn bbn dn kgn rstn ph1 ph1b vddi vss tha_bootstrap

* Cs of the p half samples vinp and its top plate is voutn
XHOLD voutn bp voutp bn vss tha_hold
XOUT voutn vss voutp vss vss tha_out

* top-plate and readout switches
XGATES voutp voutn bp bn vcm ph1e ph1eb ph2 ph2b vddi vss tha_gates
.ends pipsah_tha
