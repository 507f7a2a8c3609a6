pipsah review2 case 4 first gate on clk
* ---------------------------------------------------------------------------
* case4_first_gate.sp : clk input inverter undershoot and divider fix
* ---------------------------------------------------------------------------
.include corner.inc

.subckt inv in out vp vn
xn out in vn vn sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp out in vp vp sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends inv

.subckt unit a b
x1 a b 0 sky130_fd_pr__res_high_po_0p35 l=10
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

* supplies and aggressor
vdd   vdd   0  {vsupply}
vagg  agg   0  pulse({vsupply} 0 10n 100p 100p 20n 40n)

* gate straight on clk, clk held high
vclk  clk   0  {vsupply}
xi1   clk   out   vdd  0  inv
xi2   out   out2  vdd  0  inv
cagg  out   agg   0.1f

* gate behind a 1 + 48 unit divider, clk rising at 0.5 ns
vclkd clkd  0  pulse(0 {vsupply} 0.5n 100p 100p 20n 40n)
xrs   clkd  gd    unit
xp1   gd    p1    string8
xp2   p1    p2    string8
xp3   p2    p3    string8
xp4   p3    p4    string8
xp5   p4    p5    string8
xp6   p5    0     string8
xi3   gd    outd  vdd  0  inv
xi4   outd  outd2 vdd  0  inv
caggd outd  agg   0.1f

.control
set num_threads=1
set rndseed=1
option noinit
save v(clk) v(out) v(agg) v(clkd) v(gd) v(outd) i(vclkd) @m.xi1.xn.msky130_fd_pr__nfet_01v8[gds]

op
let ron_ohm = 1 / @m.xi1.xn.msky130_fd_pr__nfet_01v8[gds]
print ron_ohm

tran 0.2p 14n
let vgd = v(clk) - v(out)
let vgd_fix = v(gd) - v(outd)
meas tran out_min     min v(out)    from=9n to=14n
meas tran vgd_max     max vgd       from=9n to=14n
meas tran outd_min    min v(outd)   from=9n to=14n
meas tran vgd_fix_max max vgd_fix   from=9n to=14n
meas tran gd_final    find v(gd)    at=9.9n
meas tran iclk_high   avg i(vclkd)  from=5n to=9.9n

* edge at the gate against the source edge
meas tran t_clk50 when v(clkd)=0.99 rise=1
meas tran t_gd50  when v(gd)=0.97 rise=1
meas tran t_gd10  when v(gd)=0.194 rise=1
meas tran t_gd90  when v(gd)=1.746 rise=1
let gd_near = gd_final - 5m
meas tran t_gd_near when v(gd)=gd_near rise=1
let delay_ps  = (t_gd50 - t_clk50) * 1e12
let rise_ps   = (t_gd90 - t_gd10) * 1e12
let settle_5mv_ps = (t_gd_near - t_clk50) * 1e12
let out_min_mv  = out_min * 1e3
let outd_min_mv = outd_min * 1e3
let clk_pin_ua  = -iclk_high * 1e6
let divider_ohm = v(clkd)[length(v(clkd))-1] / (-iclk_high)
print out_min_mv vgd_max outd_min_mv vgd_fix_max gd_final delay_ps rise_ps settle_5mv_ps clk_pin_ua divider_ohm
.endc
.end
