* tha_clock.spice : the clock cell as rendered from the sizes, for the clock floorplan's tests
.subckt tha_clock clk clkd ph1 ph1b ph1e ph1eb ph2 ph2b vddi vss

* clk divider
XRCT0 clk clkd vddi sky130_fd_pr__res_high_po_0p69 L=10
XRCB0 clkd cb_1 vddi sky130_fd_pr__res_high_po_0p69 L=10
XRCB1 cb_1 cb_2 vddi sky130_fd_pr__res_high_po_0p69 L=10
XRCB2 cb_2 cb_3 vddi sky130_fd_pr__res_high_po_0p69 L=10
XRCB3 cb_3 cb_4 vddi sky130_fd_pr__res_high_po_0p69 L=10
XRCB4 cb_4 cb_5 vddi sky130_fd_pr__res_high_po_0p69 L=10
XRCB5 cb_5 cb_6 vddi sky130_fd_pr__res_high_po_0p69 L=10
XRCB6 cb_6 cb_7 vddi sky130_fd_pr__res_high_po_0p69 L=10
XRCB7 cb_7 cb_8 vddi sky130_fd_pr__res_high_po_0p69 L=10
XRCB8 cb_8 cb_9 vddi sky130_fd_pr__res_high_po_0p69 L=10
XRCB9 cb_9 cb_10 vddi sky130_fd_pr__res_high_po_0p69 L=10
XRCB10 cb_10 cb_11 vddi sky130_fd_pr__res_high_po_0p69 L=10
XRCB11 cb_11 vss vddi sky130_fd_pr__res_high_po_0p69 L=10

* clock in
* fingers XMNCK0 1
XMNCK0 ckb clkd vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 AD=0.57 AS=0.57 PD=4.57 PS=4.57
* fingers XMPCK0 1
XMPCK0 ckb clkd vddi vddi sky130_fd_pr__pfet_01v8 W=4 L=0.15 AD=1.14 AS=1.14 PD=8.57 PS=8.57
* fingers XMNCK1 1
XMNCK1 ck ckb vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 AD=0.57 AS=0.57 PD=4.57 PS=4.57
* fingers XMPCK1 1
XMPCK1 ck ckb vddi vddi sky130_fd_pr__pfet_01v8 W=4 L=0.15 AD=1.14 AS=1.14 PD=8.57 PS=8.57

* track phase, held off until ph2 has fallen
* fingers XMNAN1 1
XMNAN1 n1 ckb vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2394 AS=0.2394 PD=2.25 PS=2.25
* fingers XMNBN1 1
XMNBN1 n1 x2 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2394 AS=0.2394 PD=2.25 PS=2.25
* fingers XMPAN1 1
XMPAN1 n1_m ckb vddi vddi sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 AD=0.4788 AS=0.4788 PD=3.93 PS=3.93
* fingers XMPBN1 1
XMPBN1 n1 x2 n1_m vddi sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 AD=0.4788 AS=0.4788 PD=3.93 PS=3.93
* fingers XMND10 1
XMND10 d1_1 n1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1197 AS=0.1197 PD=1.41 PS=1.41
* fingers XMPD10 1
XMPD10 d1_1 n1 vddi vddi sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2394 AS=0.2394 PD=2.25 PS=2.25
* fingers XMCD10 1
XMCD10 vss d1_1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 AD=0.285 AS=0.285 PD=2.57 PS=2.57
* fingers XMND11 1
XMND11 d1 d1_1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1197 AS=0.1197 PD=1.41 PS=1.41
* fingers XMPD11 1
XMPD11 d1 d1_1 vddi vddi sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2394 AS=0.2394 PD=2.25 PS=2.25
* fingers XMCD11 1
XMCD11 vss d1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 AD=0.285 AS=0.285 PD=2.57 PS=2.57

* fingers XMND30 1
XMND30 d3_1 d1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1197 AS=0.1197 PD=1.41 PS=1.41
* fingers XMPD30 1
XMPD30 d3_1 d1 vddi vddi sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2394 AS=0.2394 PD=2.25 PS=2.25
* fingers XMCD30 1
XMCD30 vss d3_1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 AD=0.285 AS=0.285 PD=2.57 PS=2.57
* fingers XMND31 1
XMND31 d3_2 d3_1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1197 AS=0.1197 PD=1.41 PS=1.41
* fingers XMPD31 1
XMPD31 d3_2 d3_1 vddi vddi sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2394 AS=0.2394 PD=2.25 PS=2.25
* fingers XMCD31 1
XMCD31 vss d3_2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 AD=0.285 AS=0.285 PD=2.57 PS=2.57
* fingers XMND32 1
XMND32 d3_3 d3_2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1197 AS=0.1197 PD=1.41 PS=1.41
* fingers XMPD32 1
XMPD32 d3_3 d3_2 vddi vddi sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2394 AS=0.2394 PD=2.25 PS=2.25
* fingers XMCD32 1
XMCD32 vss d3_3 vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 AD=0.285 AS=0.285 PD=2.57 PS=2.57
* fingers XMND33 1
XMND33 d3_4 d3_3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1197 AS=0.1197 PD=1.41 PS=1.41
* fingers XMPD33 1
XMPD33 d3_4 d3_3 vddi vddi sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2394 AS=0.2394 PD=2.25 PS=2.25
* fingers XMCD33 1
XMCD33 vss d3_4 vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 AD=0.285 AS=0.285 PD=2.57 PS=2.57
* fingers XMND34 1
XMND34 d3_5 d3_4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1197 AS=0.1197 PD=1.41 PS=1.41
* fingers XMPD34 1
XMPD34 d3_5 d3_4 vddi vddi sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2394 AS=0.2394 PD=2.25 PS=2.25
* fingers XMCD34 1
XMCD34 vss d3_5 vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 AD=0.285 AS=0.285 PD=2.57 PS=2.57
* fingers XMND35 1
XMND35 d3_6 d3_5 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1197 AS=0.1197 PD=1.41 PS=1.41
* fingers XMPD35 1
XMPD35 d3_6 d3_5 vddi vddi sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2394 AS=0.2394 PD=2.25 PS=2.25
* fingers XMCD35 1
XMCD35 vss d3_6 vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 AD=0.285 AS=0.285 PD=2.57 PS=2.57
* fingers XMND36 1
XMND36 d3_7 d3_6 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1197 AS=0.1197 PD=1.41 PS=1.41
* fingers XMPD36 1
XMPD36 d3_7 d3_6 vddi vddi sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2394 AS=0.2394 PD=2.25 PS=2.25
* fingers XMCD36 1
XMCD36 vss d3_7 vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 AD=0.285 AS=0.285 PD=2.57 PS=2.57
* fingers XMND37 1
XMND37 d3 d3_7 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1197 AS=0.1197 PD=1.41 PS=1.41
* fingers XMPD37 1
XMPD37 d3 d3_7 vddi vddi sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2394 AS=0.2394 PD=2.25 PS=2.25
* fingers XMCD37 1
XMCD37 vss d3 vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 AD=0.285 AS=0.285 PD=2.57 PS=2.57


* hold phase, held off until ph1 has fallen and the gates are discharged
* fingers XMNAN2 1
XMNAN2 n2 ck vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2394 AS=0.2394 PD=2.25 PS=2.25
* fingers XMNBN2 1
XMNBN2 n2 d3 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 AD=0.2394 AS=0.2394 PD=2.25 PS=2.25
* fingers XMPAN2 1
XMPAN2 n2_m ck vddi vddi sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 AD=0.4788 AS=0.4788 PD=3.93 PS=3.93
* fingers XMPBN2 1
XMPBN2 n2 d3 n2_m vddi sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 AD=0.4788 AS=0.4788 PD=3.93 PS=3.93
* fingers XMND20 1
XMND20 d2_1 n2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1197 AS=0.1197 PD=1.41 PS=1.41
* fingers XMPD20 1
XMPD20 d2_1 n2 vddi vddi sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2394 AS=0.2394 PD=2.25 PS=2.25
* fingers XMCD20 1
XMCD20 vss d2_1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 AD=0.285 AS=0.285 PD=2.57 PS=2.57
* fingers XMND21 1
XMND21 x2 d2_1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 AD=0.1197 AS=0.1197 PD=1.41 PS=1.41
* fingers XMPD21 1
XMPD21 x2 d2_1 vddi vddi sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 AD=0.2394 AS=0.2394 PD=2.25 PS=2.25
* fingers XMCD21 1
XMCD21 vss x2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 AD=0.285 AS=0.285 PD=2.57 PS=2.57


* phase buffers
* fingers XMNEA 1
XMNEA e_m n1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 AD=0.57 AS=0.57 PD=4.57 PS=4.57
* fingers XMPEA 1
XMPEA e_m n1 vddi vddi sky130_fd_pr__pfet_01v8 W=4 L=0.15 AD=1.14 AS=1.14 PD=8.57 PS=8.57
* fingers XMNEB 4
XMNEB ph1e e_m vss vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 AD=2.24 AS=3.4 PD=17.12 PS=25.7
* fingers XMPEB 4
XMPEB ph1e e_m vddi vddi sky130_fd_pr__pfet_01v8 W=32 L=0.15 AD=4.48 AS=6.8 PD=33.12 PS=49.7
* fingers XMNEC 4
XMNEC ph1eb ph1e vss vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 AD=2.24 AS=3.4 PD=17.12 PS=25.7
* fingers XMPEC 4
XMPEC ph1eb ph1e vddi vddi sky130_fd_pr__pfet_01v8 W=32 L=0.15 AD=4.48 AS=6.8 PD=33.12 PS=49.7
* fingers XMNPA 1
XMNPA p_m d1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 AD=0.57 AS=0.57 PD=4.57 PS=4.57
* fingers XMPPA 1
XMPPA p_m d1 vddi vddi sky130_fd_pr__pfet_01v8 W=4 L=0.15 AD=1.14 AS=1.14 PD=8.57 PS=8.57
* fingers XMNPB 1
XMNPB ph1 p_m vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 AD=0.57 AS=0.57 PD=4.57 PS=4.57
* fingers XMPPB 1
XMPPB ph1 p_m vddi vddi sky130_fd_pr__pfet_01v8 W=4 L=0.15 AD=1.14 AS=1.14 PD=8.57 PS=8.57
* fingers XMNPC 1
XMNPC ph1b ph1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 AD=0.57 AS=0.57 PD=4.57 PS=4.57
* fingers XMPPC 1
XMPPC ph1b ph1 vddi vddi sky130_fd_pr__pfet_01v8 W=4 L=0.15 AD=1.14 AS=1.14 PD=8.57 PS=8.57
* fingers XMNRA 1
XMNRA r_m n2 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 AD=0.57 AS=0.57 PD=4.57 PS=4.57
* fingers XMPRA 1
XMPRA r_m n2 vddi vddi sky130_fd_pr__pfet_01v8 W=4 L=0.15 AD=1.14 AS=1.14 PD=8.57 PS=8.57
* fingers XMNRB 2
XMNRB ph2 r_m vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 AD=1.12 AS=2.28 PD=8.56 PS=17.14
* fingers XMPRB 2
XMPRB ph2 r_m vddi vddi sky130_fd_pr__pfet_01v8 W=16 L=0.15 AD=2.24 AS=4.56 PD=16.56 PS=33.14
* fingers XMNRC 2
XMNRC ph2b ph2 vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 AD=1.12 AS=2.28 PD=8.56 PS=17.14
* fingers XMPRC 2
XMPRC ph2b ph2 vddi vddi sky130_fd_pr__pfet_01v8 W=16 L=0.15 AD=2.24 AS=4.56 PD=16.56 PS=33.14
.ends tha_clock
