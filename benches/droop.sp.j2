pipsah_tha hold droop testbench
* ---------------------------------------------------------------------------
* droop.sp.j2 : full-scale DC input, one hold phase stretched
* ---------------------------------------------------------------------------
{% set period = 100e-9 %}
{% set cycles = 3 %}
{% set read_at = 45e-9 %}
{% set span = 50e-9 %}
{% set stop = cycles * period + read_at + span + 5e-9 %}
{% set step = 1e-9 %}

* supplies and clock, high = track; after the last track phase clk stays
* low past the read instant and the 50 ns that follow it
vdd   vdd   0  {vdd}
vss   vss   0  0
vcm   vcm   0  0.9
vclk  clk   0  pwl(0 0
{% for k in range(cycles) %}
+ {{ k * period + period / 2 }} 0 {{ k * period + period / 2 + 0.1e-9 }} {vdd}
+ {{ (k + 1) * period }} {vdd} {{ (k + 1) * period + 0.1e-9 }} 0
{% endfor %}
+ )

* full-scale differential input through 50 ohm
vsp   sp    0  1.3
vsn   sn    0  0.5
rsp   sp    vinp  50
rsn   sn    vinn  50

* next-stage load
clp   voutp 0  100f
cln   voutn 0  100f

xdut  vinp vinn voutp voutn vcm clk vdd vss pipsah_tha

* top plates float in hold at the start
.ic v(voutp)=0.9 v(voutn)=0.9

* the droop is a fraction of a millivolt on a held 0.5 V
.option method=gear reltol=1e-5

.control
set num_threads=1
tran {{ step }} {{ stop }}
let output = v(voutp) - v(voutn)
wrdata hold.txt v(clk) output
.endc
.end
