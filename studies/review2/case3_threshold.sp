pipsah review2 case 3 input switch threshold with body bias
* ---------------------------------------------------------------------------
* case3_threshold.sp : nfet_01v8 channel onset at 1.3 V source
* ---------------------------------------------------------------------------
.include corner.inc

* current at 50 mV drain-source
vs   s   0  1.3
vd   d   0  1.35
vb   b   0  0
vg   g   0  1.3
xm   d   g  s   b  sky130_fd_pr__nfet_01v8 w=10 l=0.15

* gate capacitance, source tied to drain
vsc  sc  0  1.3
xc   sc  g  sc  b  sky130_fd_pr__nfet_01v8 w=10 l=0.15

.control
set num_threads=1
set rndseed=1
save i(vd) @m.xm.msky130_fd_pr__nfet_01v8[vth] @m.xc.msky130_fd_pr__nfet_01v8[cgg]

dc vg 1.3 2.9 1m
let id = -i(vd)
let cgg = @m.xc.msky130_fd_pr__nfet_01v8[cgg]
let vth = @m.xm.msky130_fd_pr__nfet_01v8[vth]

* constant current 100 nA x W/L
meas dc vg_cc when id=6.6667u
meas dc vg_cc10 when id=0.66667u

* capacitance half way from its depletion floor to its value at 2.9 V
meas dc cgg_min min cgg
meas dc cgg_max find cgg at=2.89
let cgg_half = (cgg_min + cgg_max) / 2
meas dc vg_cap when cgg=cgg_half
meas dc vth_model find vth at=2.0

let cgg_min_ff = cgg_min * 1e15
let cgg_max_ff = cgg_max * 1e15
print vg_cc vg_cc10 vg_cap vth_model cgg_min_ff cgg_max_ff

* channel onset against input level
foreach level 100 105 110 115 120 125 130
    let vin = $level / 100
    let vdrain = vin + 0.05
    alter vs dc = $&vin
    alter vd dc = $&vdrain
    dc vg 0.9 2.9 1m
    let id = -i(vd)
    meas dc vg_onset when id=6.6667u
    echo "vg_cc_vin$level = $&vg_onset"
end
.endc
.end
