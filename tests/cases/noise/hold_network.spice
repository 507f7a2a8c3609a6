* hold_network.spice : the block's hold network in ideal parts, for the noise tests
.subckt pipsah_tha vinp vinn voutp voutn vcm clk vdd vss
csp voutn bp 2p
csn voutp bn {cs_n}
ctp voutp vss 1.0p
ctn voutn vss 1.0p
rtp voutp vcm 1e12
rtn voutn vcm 1e12
rro bp bn 300
rbp bp vss 1e12
rsp vinp bp 1e12
rsn vinn bn 1e12
.ends pipsah_tha
