pipsah_tha terminal-pair stress testbench
* ---------------------------------------------------------------------------
* stress.sp.j2 : full-scale sine near fs/2, read by the monitor
* ---------------------------------------------------------------------------
{% set period = 100e-9 %}
{% set cycles = 20 %}
{% set fin = 63 / 128 / period %}

* supplies and clock, high = track, starting in hold
vdd   vdd   0  {vdd}
vss   vss   0  0
vcm   vcm   0  0.9
vclk  clk   0  pulse(0 {vdd} {{ period / 2 }} 100p 100p {{ period / 2 - 0.1e-9 }} {{ period }})

* full-scale inputs through 50 ohm
vsp   sp    0  sin(0.9 0.4 {{ fin }} 0 0 0)
vsn   sn    0  sin(0.9 0.4 {{ fin }} 0 0 180)
rsp   sp    vinp  50
rsn   sn    vinn  50

* next-stage load
clp   voutp 0  100f
cln   voutn 0  100f

xdut  vinp vinn voutp voutn vcm clk vdd vss pipsah_tha

* top plates float in hold at the start
.ic v(voutp)=0.9 v(voutn)=0.9

.options method=gear
.tran 20p {{ cycles * period }}
.end
