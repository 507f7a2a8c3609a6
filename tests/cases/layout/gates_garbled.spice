* gates_garbled.spice : the gates cell with a garbled width on XMTGPP
.subckt tha_gates voutp voutn bp bn vcm ph1e ph1eb ph2 ph2b vddi vss

* top-plate switches to vcm
* fingers XMTGNP 20
XMTGNP voutn ph1e vcm vss sky130_fd_pr__nfet_01v8 W=220 L=0.15 AD=30.8 AS=33.99 PD=225.6 PS=248.2
* fingers XMTGPP 20
XMTGPP voutn ph1eb vcm vddi sky130_fd_pr__pfet_01v8 W=22o L=0.15 AD=30.8 AS=33.99 PD=225.6 PS=248.2
* fingers XMTGNN 20
XMTGNN voutp ph1e vcm vss sky130_fd_pr__nfet_01v8 W=220 L=0.15 AD=30.8 AS=33.99 PD=225.6 PS=248.2
* fingers XMTGPN 20
XMTGPN voutp ph1eb vcm vddi sky130_fd_pr__pfet_01v8 W=220 L=0.15 AD=30.8 AS=33.99 PD=225.6 PS=248.2

* readout switch between the bottom plates
* fingers XMRON 6
XMRON bp ph2 bn vss sky130_fd_pr__nfet_01v8 W=30 L=0.15 AD=4.2 AS=5.65 PD=31.68 PS=42.26
* fingers XMROP 6
XMROP bp ph2b bn vddi sky130_fd_pr__pfet_01v8 W=30 L=0.15 AD=4.2 AS=5.65 PD=31.68 PS=42.26
.ends tha_gates
