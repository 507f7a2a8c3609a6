pipsah review2 case 1 vddi divider and recovery
* ---------------------------------------------------------------------------
* case1_vddi.sp : vddi margin at edge arrival, RC and divider
* ---------------------------------------------------------------------------
.include corner.inc

* clock load as one charge packet per clk edge
.param qedge = {iclk*50n}
.param ipeak = {qedge/0.9n}

* unit resistor of the divider
.subckt unit a b
x1 a b 0 sky130_fd_pr__res_high_po_1p41 l=4
.ends unit

.subckt string8 a b
x1 a n1 unit
x2 n1 n2 unit
x3 n2 n3 unit
x4 n3 n4 unit
x5 n4 n5 unit
x6 n5 n6 unit
x7 n6 n7 unit
x8 n7 b unit
.ends string8

* series resistor alone, 10 pF
vdda  vdda  0  {vsupply}
ra    vdda  va  800
ca    va    0   10p
ila   va    0   pulse(0 {ipeak} 50n 100p 100p 800p 50n)

* series resistor alone, 125 pF
vddb  vddb  0  {vsupply}
rb    vddb  vb  800
cb    vb    0   125p
ilb   vb    0   pulse(0 {ipeak} 50n 100p 100p 800p 50n)

* divider of 1 + 48 units, 10 pF, clock running
vddc  vddc  0  {vsupply}
xtop  vddc  vc  unit
xb1   vc    c1  string8
xb2   c1    c2  string8
xb3   c2    c3  string8
xb4   c3    c4  string8
xb5   c4    c5  string8
xb6   c5    0   string8
cc    vc    0   10p
ilc   vc    0   pulse(0 {ipeak} 50n 100p 100p 800p 50n)

* same divider, clock stopped
vddd  vddd  0  {vsupply}
xtopd vddd  vd  unit
xd1   vd    d1  string8
xd2   d1    d2  string8
xd3   d2    d3  string8
xd4   d3    d4  string8
xd5   d4    d5  string8
xd6   d5    0   string8
cd    vd    0   10p

.control
set num_threads=1
set rndseed=1
option noinit

* clock stopped
op
let vdd_v      = v(vddd)
let vddi_stop  = v(vd)
let margin_stop = v(vddd) - v(vd)
let bleed_ua   = -i(vddd) * 1e6
let rtop_ohm   = (v(vddd) - v(vd)) / (-i(vddd))
print vdd_v vddi_stop margin_stop bleed_ua rtop_ohm

* clock running
tran 20p 2.2u
meas tran rc10_pre  find v(va) at=1.99995u
meas tran rc125_pre find v(vb) at=1.99995u
meas tran div_pre   find v(vc) at=1.99995u
meas tran rc10_min  min  v(va) from=1.95u to=2.0u
meas tran div_min   min  v(vc) from=1.95u to=2.0u
meas tran div_avg   avg  v(vc) from=1.9u  to=2.0u
meas tran idd_div   avg  i(vddc) from=1.9u to=2.0u

let vs = v(vdda)[0]
let margin_rc10_edge  = vs - rc10_pre
let margin_rc125_edge = vs - rc125_pre
let margin_div_edge   = vs - div_pre
let dip_rc10          = vs - rc10_min
let dip_div           = vs - div_min
let drop_div_mean     = vs - div_avg
let idd_div_ua        = -idd_div * 1e6
print margin_rc10_edge margin_rc125_edge margin_div_edge dip_rc10 dip_div drop_div_mean idd_div_ua
.endc
.end
