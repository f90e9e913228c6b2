* cdet as Magic extracts it, cut down to its capacitors
.subckt cdet VDD VSS VLOG TRIG REQ
X5 amp_in VLOG sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X6 mono_n2 mono_n1 sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
Cw19 VLOG amp_in 1.16646e-14
Cw20 amp_in VLOG 1f
Cw21 VSS amp_in 7.0f
Cw33 mono_n1 mono_n2 0.5f
Cw34 amp_out buf_n 3.68e-17
Cw35 buf_n amp_out 0.02f
Cw36 buf_n VSS 6f
+
.ends cdet
.subckt other A B
X1 A B sky130_fd_pr__cap_mim_m3_1 l=30 w=30
.ends other
