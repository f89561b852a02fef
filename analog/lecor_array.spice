* lecor_array: coupling network and switched banks of the ring
.subckt lecor_array tp0 tp1 tp2 tp3 tn0 tn1 tn2 tn3 cgp0 cgp1 cgp2 cgp3 cgn0 cgn1 cgn2 cgn3 vb_cpl vb_bank b0 b1 b2 b3 vss

* coupling: stage K takes stage K+1 through a Cc-Rb high-pass that leads by 45 degrees at 3.2 GHz
* cc 40 fF, 3x the coupling pair's cgs, so it loads the next tank by only 0.3 mS
* rb 825 ohm sits 12 % above the corner value to centre the lead at tt, because r x c spreads -24 % to +27 %
* rb 2.85 um wide for 0.8 % sigma, 0.3 degree a section
* stage 0: coupling from stage 1
XCcp0 tp1 cgp0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
XCcn0 tn1 cgn0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
XRbp0 cgp0 vb_cpl vss sky130_fd_pr__res_high_po_2p85 l=6.0
XRbn0 cgn0 vb_cpl vss sky130_fd_pr__res_high_po_2p85 l=6.0
* stage 1: coupling from stage 2
XCcp1 tp2 cgp1 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
XCcn1 tn2 cgn1 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
XRbp1 cgp1 vb_cpl vss sky130_fd_pr__res_high_po_2p85 l=6.0
XRbn1 cgn1 vb_cpl vss sky130_fd_pr__res_high_po_2p85 l=6.0
* stage 2: coupling from stage 3
XCcp2 tp3 cgp2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
XCcn2 tn3 cgn2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
XRbp2 cgp2 vb_cpl vss sky130_fd_pr__res_high_po_2p85 l=6.0
XRbn2 cgn2 vb_cpl vss sky130_fd_pr__res_high_po_2p85 l=6.0
* stage 3: coupling from stage 0, crossed (T4 = -T0)
XCcp3 tn0 cgp3 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
XCcn3 tp0 cgn3 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
XRbp3 cgp3 vb_cpl vss sky130_fd_pr__res_high_po_2p85 l=6.0
XRbn3 cgn3 vb_cpl vss sky130_fd_pr__res_high_po_2p85 l=6.0

* off-state bias inverters, one a bit, shared by the four banks
* an off switch's drain carries 0.9 of the tank swing, so it is biased from vb_bank (0.33 vdd). Biased from
* vb_cpl it reached |vgs| = 1.90 V at tt and passed the oxide limit at ff_cold.
XMbp0 bs0 b0 vb_bank vb_bank sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMbn0 bs0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMbp1 bs1 b1 vb_bank vb_bank sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMbn1 bs1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMbp2 bs2 b2 vb_bank vb_bank sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMbn2 bs2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMbp3 bs3 b3 vb_bank vb_bank sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMbn3 bs3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* banks: binary cb of 47, 94, 187 and 374 fF, about 41 MHz a band
* switches binary so on and off c scale together, 14 ohm at the msb (q of 23)
* off-state bias through 50 kohm, 0.02 mS a node
* bank of stage 0: bit 0 (LSB) .. bit 3 (MSB)
XCb0p0 tp0 x0_0 sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCb0n0 tn0 y0_0 sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XMs0_0 x0_0 b0 y0_0 vss sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 ad=1.6 as=1.6 pd=11.58 ps=11.58
XRx0_0 x0_0 bs0 vss sky130_fd_pr__res_high_po_0p35 l=52.7
XRy0_0 y0_0 bs0 vss sky130_fd_pr__res_high_po_0p35 l=52.7
XCb1p0 tp0 x1_0 sky130_fd_pr__cap_mim_m3_1 w=6.65 l=6.65
XCb1n0 tn0 y1_0 sky130_fd_pr__cap_mim_m3_1 w=6.65 l=6.65
XMs1_0 x1_0 b1 y1_0 vss sky130_fd_pr__nfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58
XRx1_0 x1_0 bs1 vss sky130_fd_pr__res_high_po_0p35 l=52.7
XRy1_0 y1_0 bs1 vss sky130_fd_pr__res_high_po_0p35 l=52.7
XCb2p0 tp0 x2_0 sky130_fd_pr__cap_mim_m3_1 w=9.49 l=9.49
XCb2n0 tn0 y2_0 sky130_fd_pr__cap_mim_m3_1 w=9.49 l=9.49
XMs2_0 x2_0 b2 y2_0 vss sky130_fd_pr__nfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58
XRx2_0 x2_0 bs2 vss sky130_fd_pr__res_high_po_0p35 l=52.7
XRy2_0 y2_0 bs2 vss sky130_fd_pr__res_high_po_0p35 l=52.7
XCb3p0 tp0 x3_0 sky130_fd_pr__cap_mim_m3_1 w=13.49 l=13.49
XCb3n0 tn0 y3_0 sky130_fd_pr__cap_mim_m3_1 w=13.49 l=13.49
XMs3_0 x3_0 b3 y3_0 vss sky130_fd_pr__nfet_01v8 w=44 l=0.15 ad=12.76 as=12.76 pd=88.58 ps=88.58
XRx3_0 x3_0 bs3 vss sky130_fd_pr__res_high_po_0p35 l=52.7
XRy3_0 y3_0 bs3 vss sky130_fd_pr__res_high_po_0p35 l=52.7

* bank of stage 1: bit 0 (LSB) .. bit 3 (MSB)
XCb0p1 tp1 x0_1 sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCb0n1 tn1 y0_1 sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XMs0_1 x0_1 b0 y0_1 vss sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 ad=1.6 as=1.6 pd=11.58 ps=11.58
XRx0_1 x0_1 bs0 vss sky130_fd_pr__res_high_po_0p35 l=52.7
XRy0_1 y0_1 bs0 vss sky130_fd_pr__res_high_po_0p35 l=52.7
XCb1p1 tp1 x1_1 sky130_fd_pr__cap_mim_m3_1 w=6.65 l=6.65
XCb1n1 tn1 y1_1 sky130_fd_pr__cap_mim_m3_1 w=6.65 l=6.65
XMs1_1 x1_1 b1 y1_1 vss sky130_fd_pr__nfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58
XRx1_1 x1_1 bs1 vss sky130_fd_pr__res_high_po_0p35 l=52.7
XRy1_1 y1_1 bs1 vss sky130_fd_pr__res_high_po_0p35 l=52.7
XCb2p1 tp1 x2_1 sky130_fd_pr__cap_mim_m3_1 w=9.49 l=9.49
XCb2n1 tn1 y2_1 sky130_fd_pr__cap_mim_m3_1 w=9.49 l=9.49
XMs2_1 x2_1 b2 y2_1 vss sky130_fd_pr__nfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58
XRx2_1 x2_1 bs2 vss sky130_fd_pr__res_high_po_0p35 l=52.7
XRy2_1 y2_1 bs2 vss sky130_fd_pr__res_high_po_0p35 l=52.7
XCb3p1 tp1 x3_1 sky130_fd_pr__cap_mim_m3_1 w=13.49 l=13.49
XCb3n1 tn1 y3_1 sky130_fd_pr__cap_mim_m3_1 w=13.49 l=13.49
XMs3_1 x3_1 b3 y3_1 vss sky130_fd_pr__nfet_01v8 w=44 l=0.15 ad=12.76 as=12.76 pd=88.58 ps=88.58
XRx3_1 x3_1 bs3 vss sky130_fd_pr__res_high_po_0p35 l=52.7
XRy3_1 y3_1 bs3 vss sky130_fd_pr__res_high_po_0p35 l=52.7

* bank of stage 2: bit 0 (LSB) .. bit 3 (MSB)
XCb0p2 tp2 x0_2 sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCb0n2 tn2 y0_2 sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XMs0_2 x0_2 b0 y0_2 vss sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 ad=1.6 as=1.6 pd=11.58 ps=11.58
XRx0_2 x0_2 bs0 vss sky130_fd_pr__res_high_po_0p35 l=52.7
XRy0_2 y0_2 bs0 vss sky130_fd_pr__res_high_po_0p35 l=52.7
XCb1p2 tp2 x1_2 sky130_fd_pr__cap_mim_m3_1 w=6.65 l=6.65
XCb1n2 tn2 y1_2 sky130_fd_pr__cap_mim_m3_1 w=6.65 l=6.65
XMs1_2 x1_2 b1 y1_2 vss sky130_fd_pr__nfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58
XRx1_2 x1_2 bs1 vss sky130_fd_pr__res_high_po_0p35 l=52.7
XRy1_2 y1_2 bs1 vss sky130_fd_pr__res_high_po_0p35 l=52.7
XCb2p2 tp2 x2_2 sky130_fd_pr__cap_mim_m3_1 w=9.49 l=9.49
XCb2n2 tn2 y2_2 sky130_fd_pr__cap_mim_m3_1 w=9.49 l=9.49
XMs2_2 x2_2 b2 y2_2 vss sky130_fd_pr__nfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58
XRx2_2 x2_2 bs2 vss sky130_fd_pr__res_high_po_0p35 l=52.7
XRy2_2 y2_2 bs2 vss sky130_fd_pr__res_high_po_0p35 l=52.7
XCb3p2 tp2 x3_2 sky130_fd_pr__cap_mim_m3_1 w=13.49 l=13.49
XCb3n2 tn2 y3_2 sky130_fd_pr__cap_mim_m3_1 w=13.49 l=13.49
XMs3_2 x3_2 b3 y3_2 vss sky130_fd_pr__nfet_01v8 w=44 l=0.15 ad=12.76 as=12.76 pd=88.58 ps=88.58
XRx3_2 x3_2 bs3 vss sky130_fd_pr__res_high_po_0p35 l=52.7
XRy3_2 y3_2 bs3 vss sky130_fd_pr__res_high_po_0p35 l=52.7

* bank of stage 3: bit 0 (LSB) .. bit 3 (MSB)
XCb0p3 tp3 x0_3 sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XCb0n3 tn3 y0_3 sky130_fd_pr__cap_mim_m3_1 w=4.65 l=4.65
XMs0_3 x0_3 b0 y0_3 vss sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 ad=1.6 as=1.6 pd=11.58 ps=11.58
XRx0_3 x0_3 bs0 vss sky130_fd_pr__res_high_po_0p35 l=52.7
XRy0_3 y0_3 bs0 vss sky130_fd_pr__res_high_po_0p35 l=52.7
XCb1p3 tp3 x1_3 sky130_fd_pr__cap_mim_m3_1 w=6.65 l=6.65
XCb1n3 tn3 y1_3 sky130_fd_pr__cap_mim_m3_1 w=6.65 l=6.65
XMs1_3 x1_3 b1 y1_3 vss sky130_fd_pr__nfet_01v8 w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58
XRx1_3 x1_3 bs1 vss sky130_fd_pr__res_high_po_0p35 l=52.7
XRy1_3 y1_3 bs1 vss sky130_fd_pr__res_high_po_0p35 l=52.7
XCb2p3 tp3 x2_3 sky130_fd_pr__cap_mim_m3_1 w=9.49 l=9.49
XCb2n3 tn3 y2_3 sky130_fd_pr__cap_mim_m3_1 w=9.49 l=9.49
XMs2_3 x2_3 b2 y2_3 vss sky130_fd_pr__nfet_01v8 w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58
XRx2_3 x2_3 bs2 vss sky130_fd_pr__res_high_po_0p35 l=52.7
XRy2_3 y2_3 bs2 vss sky130_fd_pr__res_high_po_0p35 l=52.7
XCb3p3 tp3 x3_3 sky130_fd_pr__cap_mim_m3_1 w=13.49 l=13.49
XCb3n3 tn3 y3_3 sky130_fd_pr__cap_mim_m3_1 w=13.49 l=13.49
XMs3_3 x3_3 b3 y3_3 vss sky130_fd_pr__nfet_01v8 w=44 l=0.15 ad=12.76 as=12.76 pd=88.58 ps=88.58
XRx3_3 x3_3 bs3 vss sky130_fd_pr__res_high_po_0p35 l=52.7
XRy3_3 y3_3 bs3 vss sky130_fd_pr__res_high_po_0p35 l=52.7
.ends lecor_array
