pipsah_tha hold feedthrough testbench
* ---------------------------------------------------------------------------
* feedthrough.sp.j2 : 1 MHz full-scale input while the block holds
* ---------------------------------------------------------------------------
{% set period = 100e-9 %}
{% set start = 200e-9 %}
{% set stop = start + 3e-6 + 10e-9 %}
{% set step = 1e-9 %}

* supplies, one track phase at zero input, then hold
vdd   vdd   0  {vdd}
vss   vss   0  0
vcm   vcm   0  0.9
vclk  clk   0  pwl(0 0 {{ period / 2 }} 0 {{ period / 2 + 0.1e-9 }} {vdd} {{ period }} {vdd} {{ period + 0.1e-9 }} 0)

* the sine starts at its zero crossing once the sample is read out
vsp   sp    0  sin(0.9 0.4 1meg {{ start }} 0 0)
vsn   sn    0  sin(0.9 0.4 1meg {{ start }} 0 180)
rsp   sp    vinp  50
rsn   sn    vinn  50

* next-stage load
clp   voutp 0  100f
cln   voutn 0  100f

xdut  vinp vinn voutp voutn vcm clk vdd vss pipsah_tha

* top plates float in hold at the start
.ic v(voutp)=0.9 v(voutn)=0.9

* the feedthrough lies some 90 dB below the input, under the default
* tolerance's error on the held plates
.option method=gear reltol=1e-5

.control
set num_threads=1
tran {{ step }} {{ stop }}
let output = v(voutp) - v(voutn)
let input = v(vinp) - v(vinn)
wrdata feed.txt v(clk) output input
.endc
.end
