pipsah_tha discharged boost start-up testbench
* ---------------------------------------------------------------------------
* startup.sp.j2 : Cb and the boosted nets from 0 V, full-scale input
* ---------------------------------------------------------------------------
{% set period = 100e-9 %}
{% set cycles = 20 %}

* supplies and clock, high = track, starting in hold
vdd   vdd   0  {vdd}
vss   vss   0  0
vcm   vcm   0  0.9
vclk  clk   0  pulse(0 {vdd} {{ period / 2 }} 100p 100p {{ period / 2 - 0.1e-9 }} {{ period }})

* full-scale differential input through 50 ohm
vsp   sp    0  1.3
vsn   sn    0  0.5
rsp   sp    vinp  50
rsn   sn    vinn  50

* next-stage load
clp   voutp 0  100f
cln   voutn 0  100f

xdut  vinp vinn voutp voutn vcm clk vdd vss pipsah_tha

* both Cb discharged and every boosted net at 0 V, top plates at vcm
.ic v(xdut.btp)=0 v(xdut.btn)=0 v(xdut.bbp)=0 v(xdut.bbn)=0 v(xdut.gp)=0 v(xdut.gn)=0
.ic v(xdut.kgp)=0 v(xdut.kgn)=0 v(xdut.dp)=0 v(xdut.dn)=0 v(voutp)=0.9 v(voutn)=0.9

.options method=gear
.tran 20p {{ cycles * period }}
.end
