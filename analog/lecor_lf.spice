* lecor_lf: second-order passive loop filter, R + C1 in series and C2 in shunt on vctrl
.subckt lecor_lf vctrl vss
* R: 8 units of the pump's 2.0 k res_high_po unit, 16 k for Icp x R = 4.8 V
* The pump's R_rep is 15 of the same unit, so Icp x R follows only vdd/2 over process and temperature.
XR1 vctrl z1 vss sky130_fd_pr__res_high_po_1p41 l=7.46
XR2 z1 z2 vss sky130_fd_pr__res_high_po_1p41 l=7.46
XR3 z2 z3 vss sky130_fd_pr__res_high_po_1p41 l=7.46
XR4 z3 z4 vss sky130_fd_pr__res_high_po_1p41 l=7.46
XR5 z4 z5 vss sky130_fd_pr__res_high_po_1p41 l=7.46
XR6 z5 z6 vss sky130_fd_pr__res_high_po_1p41 l=7.46
XR7 z6 z7 vss sky130_fd_pr__res_high_po_1p41 l=7.46
XR8 z7 zc vss sky130_fd_pr__res_high_po_1p41 l=7.46
* C1: four 52.3 x 52.3 um MIM in parallel, 22 pF, zero at a quarter of the 1.7 MHz crossover
XC1a zc vss sky130_fd_pr__cap_mim_m3_1 w=52.3 l=52.3
XC1b zc vss sky130_fd_pr__cap_mim_m3_1 w=52.3 l=52.3
XC1c zc vss sky130_fd_pr__cap_mim_m3_1 w=52.3 l=52.3
XC1d zc vss sky130_fd_pr__cap_mim_m3_1 w=52.3 l=52.3
* C2_mim: 13.95 x 13.95 um MIM, 0.40 pF
* The varactors add 0.9 to 1.5 pF on vctrl at the lock point, so C2 in total stays within 1.4 to 2.0 pF, inside
* the 1.2 to 2.2 pF that keeps the phase margin above 55 degrees. Resize it when the varactors' cvar moves.
XC2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=13.95 l=13.95
* wire load estimate: vctrl runs about 300 um from the pump and filter to the four tanks
Cwv vctrl vss 30f
.ends lecor_lf
