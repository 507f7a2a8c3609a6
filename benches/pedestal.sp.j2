pipsah_tha differential pedestal testbench
* ---------------------------------------------------------------------------
* pedestal.sp.j2 : held output at zero differential input
* ---------------------------------------------------------------------------
{% set period = 100e-9 %}
{% set cycles = 6 %}
{% set step = 1e-9 %}

* supplies and clock, high = track, starting in hold
vdd   vdd   0  {vdd}
vss   vss   0  0
vcm   vcm   0  0.9
vclk  clk   0  pulse(0 {vdd} {{ period / 2 }} 100p 100p {{ period / 2 - 0.1e-9 }} {{ period }})

* both inputs at the common mode through 50 ohm
vsp   sp    0  0.9
vsn   sn    0  0.9
rsp   sp    vinp  50
rsn   sn    vinn  50

* next-stage load
clp   voutp 0  100f
cln   voutn 0  100f

xdut  vinp vinn voutp voutn vcm clk vdd vss pipsah_tha

* top plates float in hold at the start
.ic v(voutp)=0.9 v(voutn)=0.9

* the default tolerance left microvolts of error on the held plates
.option method=gear reltol=1e-5

.control
set num_threads=1
tran {{ step }} {{ cycles * period }}
let output = v(voutp) - v(voutn)
let common = (v(voutp) + v(voutn)) / 2 - 0.9
let bottom = v(xdut.bp) - 0.9
wrdata hold.txt v(clk) output common bottom
.endc
.end
