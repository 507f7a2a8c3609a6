* tha_gates.spice : the gates cell as rendered from the design values
.subckt tha_gates voutp voutn bp bn vcm ph1e ph1eb ph2 ph2b vddi vss

* top-plate switches to vcm; the PMOS pass vcm with a source-gate voltage
* of vcm alone, so they take the low-threshold device
* fingers XMTGNP 20
XMTGNP voutn ph1e vcm vss sky130_fd_pr__nfet_01v8 W=220 L=0.15 AD=30.8 AS=33.99 PD=225.6 PS=248.2
* fingers XMTGPP 7
XMTGPP voutn ph1eb vcm vddi sky130_fd_pr__pfet_01v8_lvt W=77 L=0.35 AD=12.38 AS=12.38 PD=90.25 PS=90.25
* fingers XMTGNN 20
XMTGNN voutp ph1e vcm vss sky130_fd_pr__nfet_01v8 W=220 L=0.15 AD=30.8 AS=33.99 PD=225.6 PS=248.2
* fingers XMTGPN 7
XMTGPN voutp ph1eb vcm vddi sky130_fd_pr__pfet_01v8_lvt W=77 L=0.35 AD=12.38 AS=12.38 PD=90.25 PS=90.25

* readout switch between the bottom plates
* fingers XMRON 6
XMRON bp ph2 bn vss sky130_fd_pr__nfet_01v8 W=30 L=0.15 AD=4.2 AS=5.65 PD=31.68 PS=42.26
* fingers XMROP 6
XMROP bp ph2b bn vddi sky130_fd_pr__pfet_01v8_lvt W=30 L=0.35 AD=4.2 AS=5.65 PD=31.68 PS=42.26
.ends tha_gates
