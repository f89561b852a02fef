* lecor_lf: second-order passive loop filter on vctrl: R + C1 in series, C2 in shunt.
* Loop plan: Kvco 75 MHz/V, N = 32, Icp 300 uA; unity-gain fc ~ 1.7 MHz, closed-loop -3 dB ~ 2.5 MHz, PM ~ 60 deg.
* Icp x R = 2 pi N fc / Kvco ~ 4.8 V: R = 16 k. Zero at ~ fc/4: C1 = 1/(2 pi R fc/4) ~ 22 pF.
* Third pole at ~ 4 fc: C2 ~ 1.5 pF in total on vctrl, of which the eight varactors (and their wells) are part.
* C2_mim takes what the varactors leave: their capacitance on vctrl at the lock point runs from ~0.9 pF (ss_hot,
* 125 C, lock near the window top) to ~1.5 pF (ss_hot, -40 C) (the oscillator bench's cvar), with about 30 fF
* of wire: C2_mim = 0.40 pF keeps C2 in total within ~1.4 .. 2.0 pF (pfdcp bench, schematic), inside the
* 1.2 .. 2.2 pF that keeps PM >= 55 deg; ~1.8 pF at tt. The pfdcp bench prints c2_total_pf (filter plus the
* measured cvar); resize C2_mim when the oscillator's cvar moves.
.subckt lecor_lf vctrl vss
* R: 8 units of the pump's res_high_po unit (w = 1.41, l = 7.46, about 2.0 k each): 16 k. The pump's R_rep is 15
* of the same unit, so Icp x R follows only vdd/2 over process and temperature.
XR1 vctrl z1 vss sky130_fd_pr__res_high_po_1p41 l=7.46
XR2 z1 z2 vss sky130_fd_pr__res_high_po_1p41 l=7.46
XR3 z2 z3 vss sky130_fd_pr__res_high_po_1p41 l=7.46
XR4 z3 z4 vss sky130_fd_pr__res_high_po_1p41 l=7.46
XR5 z4 z5 vss sky130_fd_pr__res_high_po_1p41 l=7.46
XR6 z5 z6 vss sky130_fd_pr__res_high_po_1p41 l=7.46
XR7 z6 z7 vss sky130_fd_pr__res_high_po_1p41 l=7.46
XR8 z7 zc vss sky130_fd_pr__res_high_po_1p41 l=7.46
* C1: four 52.3 x 52.3 um MIM in parallel, 5.5 pF each at 2 fF/um2: 22 pF
XC1a zc vss sky130_fd_pr__cap_mim_m3_1 w=52.3 l=52.3
XC1b zc vss sky130_fd_pr__cap_mim_m3_1 w=52.3 l=52.3
XC1c zc vss sky130_fd_pr__cap_mim_m3_1 w=52.3 l=52.3
XC1d zc vss sky130_fd_pr__cap_mim_m3_1 w=52.3 l=52.3
* C2_mim: 13.95 x 13.95 um MIM, 0.40 pF (the varactors carry the rest, see above)
XC2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=13.95 l=13.95
* wire load estimate: vctrl runs about 300 um from the pump and filter to the four tanks
Cwv vctrl vss 30f
.ends lecor_lf
