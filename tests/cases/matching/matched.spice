* ----------------------------------------------------------------------------
* matched.spice : groups matched, substrate shares unequal
* ----------------------------------------------------------------------------
.subckt mim_case a_top a_bot b_top b_bot vss
X0 vss vss sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X1 a_top a_bot sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X2 b_top b_bot sky130_fd_pr__cap_mim_m3_1 l=4 w=4
Cw0 a_bot a_top 30f
Cw1 a_bot b_bot 40f
Cw2 a_bot b_top 3f
Cw3 a_bot untied_substrate 10f
Cw4 a_bot vss 40f
Cw5 a_top b_bot 3f
Cw6 a_top b_top 15f
Cw7 a_top untied_substrate 2f
Cw8 a_top vss 10f
Cw9 b_bot b_top 30f
Cw10 b_bot untied_substrate 5f
Cw11 b_bot vss 45f
Cw12 b_top untied_substrate 3f
Cw13 b_top vss 9f
Cw14 untied_substrate vss 50f
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends mim_case
