* ----------------------------------------------------------------------------
* pair_absolute_b_past.spice : C(db,gb) 0.451 fF, C(da,ga) 0.4 fF, 0.051 fF apart
* ----------------------------------------------------------------------------
.subckt pair_case da db ga gb s vss
X0 s vss s vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.6 as=0 ps=0 w=2 l=0.5
X1 da ga s vss sky130_fd_pr__nfet_01v8 ad=0.25 pd=2.25 as=0.3 ps=2.3 w=2 l=0.5
X2 s ga da vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.25 ps=2.25 w=2 l=0.5
X3 db gb s vss sky130_fd_pr__nfet_01v8 ad=0.25 pd=2.25 as=0.3 ps=2.3 w=2 l=0.5
X4 s gb db vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.25 ps=2.25 w=2 l=0.5
X5 s vss s vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.6 as=0 ps=0 w=2 l=0.5
Cw0 da db 0.8f
Cw1 da ga 0.4f
Cw2 da gb 0.09f
Cw3 da s 1.5f
Cw4 da untied_substrate 0.2f
Cw5 da vss 1f
Cw6 db ga 0.09f
Cw7 db gb 0.451f
Cw8 db s 1.5f
Cw9 db untied_substrate 0.3f
Cw10 db vss 0.9f
Cw11 ga gb 0.5f
Cw12 ga s 2f
Cw13 ga vss 1.8f
Cw14 gb s 2f
Cw15 gb vss 1.8f
Cw16 s vss 0.4f
Cw17 untied_substrate vss 3f
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends pair_case
