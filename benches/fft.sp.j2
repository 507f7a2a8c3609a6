pipsah_tha coherent fft testbench with sampled and hold noise
* ---------------------------------------------------------------------------
* fft.sp.j2 : coherent held samples, noise sources and supply current
* ---------------------------------------------------------------------------
{% set period = 100e-9 %}
{% set record = bench.record | default(128) %}
{% set cycles = bench.cycles | default(13) %}
{% set samples = bench.samples | default(record) %}
{% set warmup = 8 %}
{% set fin = cycles / record / period %}
{% set lead = 0.45e-9 %}
{% set read_at = 0.45 * period %}
{% set mid_hold = 0.25 * period %}
{% set step = bench.step | default(200e-12) %}
{% set amplitude = bench.amplitude | default(0.4) %}
{% set noise = bench.noise | default(1) %}
{% set first = warmup + 1 %}
{% set stop = (first + samples) * period + 10e-9 %}

* supplies and clock, high = track; clk falls a gate delay before each
* multiple of the period so that the top plates open on the noise grid
vdd   vdd   0  {vdd}
vss   vss   0  0
vcm   vcm   0  0.9
vclk  clk   0  pulse(0 {vdd} {{ period / 2 - lead }} 100p 100p {{ period / 2 - 0.1e-9 }} {{ period }})

* full-scale inputs through 50 ohm, the sampled noise in series
vsp   sp    0  sin(0.9 {{ amplitude }} {{ fin }} 0 0 0)
vsn   sn    0  sin(0.9 {{ amplitude }} {{ fin }} 0 0 180)
bnsp  sp    sqp  v = v(nsp) * (temper > 100 ? {{ s.fft_sampled_ss_hot }} : temper < 0 ? {{ s.fft_sampled_ff_cold }} : {{ s.fft_sampled_tt }})
bnsn  sn    sqn  v = v(nsn) * (temper > 100 ? {{ s.fft_sampled_ss_hot }} : temper < 0 ? {{ s.fft_sampled_ff_cold }} : {{ s.fft_sampled_tt }})
rsp   sqp   vinp  50
rsn   sqn   vinn  50

* next-stage load
clp   voutp 0  100f
cln   voutn 0  100f

xdut  vinp vinn voutp voutn vcm clk vdd vss pipsah_tha

* unit noise, one step per sample on the grid of the top-plate openings
vnsp  nsp   0  dc 0 trnoise({{ noise }} {{ period }} 0 0)
vnsn  nsn   0  dc 0 trnoise({{ noise }} {{ period }} 0 0)

* hold noise, its grid delayed onto the read instants by matched lines
vnhp  nhp   0  dc 0 trnoise({{ noise }} {{ period }} 0 0)
vnhn  nhn   0  dc 0 trnoise({{ noise }} {{ period }} 0 0)
tdhp  nhp   0  dhp  0  z0=50 td={{ read_at }}
tdhn  nhn   0  dhn  0  z0=50 td={{ read_at }}
rdhp  dhp   0  50
rdhn  dhn   0  50

* read outputs, the hold noise added without loading the block
brp   rp    0  v = v(voutp) + v(dhp) * (temper > 100 ? {{ s.fft_hold_ss_hot }} : temper < 0 ? {{ s.fft_hold_ff_cold }} : {{ s.fft_hold_tt }})
brn   rn    0  v = v(voutn) + v(dhn) * (temper > 100 ? {{ s.fft_hold_ss_hot }} : temper < 0 ? {{ s.fft_hold_ff_cold }} : {{ s.fft_hold_tt }})

* top plates float in hold at the start
.ic v(voutp)=0.9 v(voutn)=0.9

* the trapezoidal rule stalled at clock edges of ss_hot runs at a 20 ps
* step whenever a source added breakpoints of its own; gear did not. At the
* default reltol the held samples moved by 20 uV from one step to another
.option method=gear reltol=1e-4

.control
set num_threads=1
tran {{ step }} {{ stop }}

* differential output read late in each hold phase, with the hold
* noise and, for the noise tests, without it and with the unit noise
* at the top-plate openings and at the read instants; both input-switch
* gates at mid-hold, where a discharged gate sits at vss
let held = vector({{ samples }})
let block = vector({{ samples }})
let unit_sp = vector({{ samples }})
let unit_sn = vector({{ samples }})
let unit_hp = vector({{ samples }})
let unit_hn = vector({{ samples }})
let gate_p = vector({{ samples }})
let gate_n = vector({{ samples }})
let output = v(rp) - v(rn)
let plates = v(voutp) - v(voutn)
let k = 0
while k < {{ samples }}
  let at = ({{ first }} + k) * {{ period }} + {{ read_at }}
  meas tran sample find output at=$&at
  meas tran plate find plates at=$&at
  meas tran hold_p find v(dhp) at=$&at
  meas tran hold_n find v(dhn) at=$&at
  let opens = ({{ first }} + k) * {{ period }}
  meas tran sampled_p find v(nsp) at=$&opens
  meas tran sampled_n find v(nsn) at=$&opens
  let middle = ({{ first }} + k) * {{ period }} + {{ mid_hold }}
  meas tran switch_p find v(xdut.gp) at=$&middle
  meas tran switch_n find v(xdut.gn) at=$&middle
  let held[k] = sample
  let block[k] = plate
  let unit_sp[k] = sampled_p
  let unit_sn[k] = sampled_n
  let unit_hp[k] = hold_p
  let unit_hn[k] = hold_n
  let gate_p[k] = switch_p
  let gate_n[k] = switch_n
  let k = k + 1
end

* top-plate opening against the noise grid, first read cycle
meas tran opening when v(xdut.ph1e)=0.7 fall=1 from={{ (first - 0.5) * period }}
let opening_ns = (opening - {{ first * period }}) * 1e9

* supply and clock currents over the read cycles
meas tran idd avg i(vdd) from={{ first * period }} to={{ (first + samples) * period }}
meas tran iclk avg i(vclk) from={{ first * period }} to={{ (first + samples) * period }}
let idd_ua = -idd * 1e6
let clk_ua = -iclk * 1e6
print opening_ns
print idd_ua
print clk_ua

* samples for the spectrum routine
setplot new
let index = vector({{ samples }})
let held = tran1.held
let block = tran1.block
let unit_sp = tran1.unit_sp
let unit_sn = tran1.unit_sn
let unit_hp = tran1.unit_hp
let unit_hn = tran1.unit_hn
let gate_p = tran1.gate_p
let gate_n = tran1.gate_n
wrdata held.txt held
wrdata block.txt block
wrdata units.txt unit_sp unit_sn unit_hp unit_hn
wrdata gates.txt gate_p gate_n
.endc
.end
