pipsah_tha boosted gate drive testbench
* ---------------------------------------------------------------------------
* vgs.sp.j2 : switch drive and boost-rule pairs over the input range
* ---------------------------------------------------------------------------
{% set period = 100e-9 %}
{% set ramp_start = 2 * period %}
{% set ramp_stop = 22 * period %}
{% set stop = 24 * period %}
{% set cycles = 24 %}
{% set first_cycle = 1 %}
{% set read_at = 0.95 * period %}
{% set step = 20e-12 %}

* supplies and clock, high = track, starting in hold
vdd   vdd   0  {vdd}
vss   vss   0  0
vcm   vcm   0  0.9
vclk  clk   0  pulse(0 {vdd} {{ period / 2 }} 100p 100p {{ period / 2 - 0.1e-9 }} {{ period }})

* inputs through 50 ohm, each ramping over its full range
vsp   sp    0  pwl(0 0.5 {{ ramp_start }} 0.5 {{ ramp_stop }} 1.3 {{ stop }} 1.3)
vsn   sn    0  pwl(0 1.3 {{ ramp_start }} 1.3 {{ ramp_stop }} 0.5 {{ stop }} 0.5)
rsp   sp    vinp  50
rsn   sn    vinn  50

* next-stage load
clp   voutp 0  100f
cln   voutn 0  100f

xdut  vinp vinn voutp voutn vcm clk vdd vss pipsah_tha

* top plates float in hold at the start
.ic v(voutp)=0.9 v(voutn)=0.9

.control
set num_threads=1
tran {{ step }} {{ stop }}

* input switch drive late in each track phase
let vgs_sw_p = v(xdut.gp) - v(vinp)
let vgs_sw_n = v(xdut.gn) - v(vinn)
let vgs_min_v = 10
let vgs_max_v = -10
let k = {{ first_cycle }}
while k < {{ cycles }}
  let late = k * {{ period }} + {{ read_at }}
  meas tran vgs_p find vgs_sw_p at=$&late
  meas tran vgs_n find vgs_sw_n at=$&late
  if vgs_p < vgs_min_v
    let vgs_min_v = vgs_p
  end
  if vgs_n < vgs_min_v
    let vgs_min_v = vgs_n
  end
  if vgs_p > vgs_max_v
    let vgs_max_v = vgs_p
  end
  if vgs_n > vgs_max_v
    let vgs_max_v = vgs_n
  end
  let k = k + 1
end
let vgs_spread_mv = (vgs_max_v - vgs_min_v) * 1000

* pairs where the boost rules bind, over the whole run
let gate_bulk_p   = abs(v(xdut.gp) - v(xdut.bbp))
let gate_bulk_n   = abs(v(xdut.gn) - v(xdut.bbn))
let protection_p  = abs(v(xdut.gp) - v(xdut.dp))
let protection_n  = abs(v(xdut.gn) - v(xdut.dn))
let top_pmos_p    = abs(v(xdut.btp) - v(xdut.gp))
let top_pmos_n    = abs(v(xdut.btn) - v(xdut.gn))
meas tran gate_bulk_p_max  max gate_bulk_p
meas tran gate_bulk_n_max  max gate_bulk_n
meas tran protection_p_max max protection_p
meas tran protection_n_max max protection_n
meas tran top_pmos_p_max   max top_pmos_p
meas tran top_pmos_n_max   max top_pmos_n
let vpair_max_v = gate_bulk_p_max
set worst = gate_bulk_p_max
foreach pair gate_bulk_n_max protection_p_max protection_n_max top_pmos_p_max top_pmos_n_max
  if $pair > vpair_max_v
    let vpair_max_v = $pair
    set worst = $pair
  end
end

* the pair, half and time that set it, for the log
echo "largest pair: $worst, at the time its measure printed above"

print vgs_min_v
print vgs_max_v
print vgs_spread_mv
print vpair_max_v
.endc
.end
