* lecor_obin: the buffer's input stage, all that a tank node sees of lecor_obuf
* The input pair's drains sit on cascodes whose gate (ib) is set by the bias current, not by vdd, so the pair's
* gate charge, and so the tank's load, does not follow vdd through the load resistors (design review RV-2).
.subckt lecor_obin vdd vss ip in ib cp cn

* bias: ib takes 25 uA, shared by the eight buffers; the stack ib -> XR1 -> vcm -> XR2 -> ntail sets the cascode gate
* (ib, ~1.18 V at tt), the pair's gate bias vcm (~1.04 V) and the tail mirror, all from the one current
XR1 ib vcm vss sky130_fd_pr__res_high_po_0p69 l=10 $ ~5.3 k, 0.13 V: cascode gate above vcm, so the pair's drains sit ~0.2 V above the tail at the balanced point
XR2 vcm ntail vss sky130_fd_pr__res_high_po_0p69 l=28 $ ~14 k, 0.34 V: vcm - ntail; a stiff I-V, so the shared ib splits by resistor match, not by Vt; tail node ~0.25-0.28 V
XMB2 ntail ntail vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tail-mirror diode: 12 um2 at ~0.15 V overdrive, so the tail holds with 0.25 V (the cascode took the headroom the old 0.5 V tail node had)
XCB1 ib vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ ~130 fF: holds the cascode gate against the outputs' common-mode kick through Cgd
XCB2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ ~130 fF: holds vcm quiet against the two gate-bias resistors' common-mode kick
XMT tail ntail vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 m=24 mult=24 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tail 24 x 25 uA = 600 uA: ~1 V CML swing on 1.7 k; Vdsat ~0.12 V under the ~0.25 V tail node

* input coupling, so the tank's dc never reaches a gate (oxide limit)
XCI1 ip gp sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF: ~2.5x the pair's gate load, ~70 % of the tank swing reaches the gate (the pair switches with half)
XCI2 in gn sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ same, other side
XRI1 gp vcm vss sky130_fd_pr__res_high_po_0p35 l=40 $ ~38 k to vcm: high-pass corner ~70 MHz, far below 3.2 GHz
XRI2 gn vcm vss sky130_fd_pr__res_high_po_0p35 l=40 $ same, other side

* cml stage, cp in phase with ip
XM1 dn gp tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 m=2 mult=2 ad=0.84 as=1.74 pd=0.28 ps=12.6 $ lvt, min L: switches fully with +-0.35 V at the gate; 12 um keeps the tank load ~13 fF; drain shared with XC1's source in one active (no contact)
XM2 dp gn tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 m=2 mult=2 ad=0.84 as=1.74 pd=0.28 ps=12.6 $ same, other side
XC1 cn ib dn vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.6 ad=8.7 as=4.2 pd=60.58 ps=0.28 $ cascode: L = 0.6 for gm ro ~75 (the pair's drain moves ~1.3 % of vdd; at L = 0.15-0.35 it moved 5-10 % and the pushing stayed 0.17-0.7 MHz/V); 30 um: saturated at the output's low with 0.12 V to spare at ss_hot
XC2 cp ib dp vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.6 ad=8.7 as=4.2 pd=60.58 ps=0.28 $ same, other side
XRL1 vdd cn vss sky130_fd_pr__res_high_po_2p85 l=13.7 $ ~1.7 k load: ~1 V swing at 600 uA; 2.85 um wide: 0.3 % match, the RC sets the edge
XRL2 vdd cp vss sky130_fd_pr__res_high_po_2p85 l=13.7 $ same, other side
.ends lecor_obin
