* lecor_array: the ring's coupling network and the four switched banks (the one block that gets drawn).
*   tpK tnK   tank nodes of stage K;  cgpK cgnK  coupling-pair gates of stage K
*   vb_cpl    gate bias from the tanks (0.69 vdd): the Rb ends
*   vb_bank   0.33 vdd from the tanks: the supply of the banks' off-state bias
*   b0..b3    band code, shared by all four banks; bK=1 switches capacitor K in (the frequency falls)
*
* Coupling (the technique): stage K's coupling gates take stage K+1 through a series MIM Cc and a res_high_po Rb to
* vb_cpl; stage 3 takes stage 0 crossed. cgpK follows tp(K+1), which lags tpK by 45 degrees in the forward mode;
* the high-pass Cc-Rb with its corner at 3.2 GHz leads by 45 degrees, so cgpK is in phase with tpK and the
* coupling current adds to the regeneration current (extra negative conductance at the stage's own resonance).
* Corner: 1/(2 pi Rb Cc_eff) = 3.2 GHz with Cc_eff = Cc + the coupling device's Cgs (~13 fF) + its Miller Cgd
* (~5 fF) + Rb's own poly-substrate C and the wire (~8 fF): 40 + 26 ~ 66 fF, Rb ~ 750 ohm. Rb is set ~12 % above
* that (825 ohm): the poly-R x MIM product spreads -24 % (ff_cold) to +27 % (ss_hot), and the phase lead measured
* 57 / 49 / 40 degrees (ff_cold / tt / ss_hot) with 740 ohm; 825 ohm centres it at ~45 at tt.
*   Cc: MIM 4.3 x 4.3 um ~ 40 fF: 3x the device's Cgs (gate gets ~0.6 of the next stage's swing at the corner),
*       small so that the series Cc-Rb loads the next tank by only ~0.3 mS (~8 % of its loss).
*   Rb: res_high_po 2.85 um wide, l 6.0 um, ~825 ohm: the wide body and head give ~0.8 % sigma (body 2.1 %/sqrt(area),
*       head 6.3 %/sqrt(w)), i.e. ~0.3 degree of phase a section, for the spacing budget (DR-10).
*
* Banks: per stage and bit, a MIM pair tp - Cb - x - switch - y - Cb - tn. On, the switch's midpoint is a virtual
* ground and each node sees Cb; off, Cb in series with the switch's drain junction (a few % left). Binary Cb:
* 4.65, 6.65, 9.49, 13.49 um squares ~ 47, 94, 187, 374 fF, ~44 fF of change a node per LSB: ~41 MHz a band, and a
* coarse range of ~2.85-3.56 GHz at tt, so that the kit's corners (ss_hot -5.3 % at the top band, ff_cold +6.1 % at
* the bottom, measured) leave 2 % beyond 3.12-3.28 GHz on the schematic (DR-4); the drawn array's extraction takes
* ~2.5 % from the top band (bank nodes' plate and junction C, tank routes), which the tank's fixed MIM gives back.
* Switches nfet_01v8 L 0.15, W 5.5/11/22/44 (binary, so on and off C scale together): Ron ~ 14 ohm at the MSB, a Q
* of ~23 for the switched C, against the coil's 10.
* Off-state bias: x and y go through 50 kohm res_high_po (0.02 mS load a node) to bsK, which a small inverter
* supplied from vb_bank drives: bK=0 -> bsK = vb_bank. An off switch's drain carries ~0.9 of the tank swing
* (0.6 V at strong coupling in band 0), so its bias sits near the middle of the 0 .. 1.95 V that the oxide allows:
* drain ~0.05 .. 1.15 V against a gate at 0 (biased at vb_cpl it reached |Vgs| = 1.90 V at tt, over the limit at
* ff_cold), and never low enough to forward-bias a junction or turn the switch on. bK=1 -> bsK = 0, the switch
* sees Vgs = vdd. The inverters draw no static current.
.subckt lecor_array tp0 tp1 tp2 tp3 tn0 tn1 tn2 tn3 cgp0 cgp1 cgp2 cgp3 cgn0 cgn1 cgn2 cgn3 vb_cpl vb_bank b0 b1 b2 b3 vss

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

* off-state bias inverters, one a bit, shared by the four banks (pfet well on vb_bank, its source)
XMbp0 bs0 b0 vb_bank vb_bank sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMbn0 bs0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMbp1 bs1 b1 vb_bank vb_bank sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMbn1 bs1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMbp2 bs2 b2 vb_bank vb_bank sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMbn2 bs2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMbp3 bs3 b3 vb_bank vb_bank sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMbn3 bs3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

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
