* lecor_obin: the buffer's input stage, all that a tank node sees of lecor_obuf
.subckt lecor_obin vdd vss ip in ib cp cn

* bias: ib takes 25 uA and sits at vcm, shared by the eight buffers
XRB ib ntail vss sky130_fd_pr__res_high_po_0p69 l=37 $ ~18 k, 0.45 V: vcm - ntail; a stiff I-V, so the shared ib splits by resistor match (0.4 %), not by Vt; tail node 0.49-0.52 V
XMB2 ntail ntail vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail-mirror diode: regular Vt (Pelgrom 3.4 against 5.5 mV um), 4 um2 and 0.25 V overdrive: 1.7 mV, ~1.2 % of tail current
XCB1 ib vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ ~130 fF: holds vcm quiet against the two gate-bias resistors' common-mode kick
XMT tail ntail vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=24 mult=24 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail 24 x 25 uA = 600 uA: ~1 V CML swing on 1.7 k, so stage 1 switches hard; Vdsat ~0.25 V under the 0.5 V tail node

* input coupling, so the tank's dc never reaches a gate (oxide limit)
XCI1 ip gp sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF: ~2.5x the pair's gate load, ~70 % of the tank swing reaches the gate (the pair switches with half)
XCI2 in gn sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ same, other side
XRI1 gp ib vss sky130_fd_pr__res_high_po_0p35 l=40 $ ~38 k to vcm: high-pass corner ~70 MHz, far below 3.2 GHz
XRI2 gn ib vss sky130_fd_pr__res_high_po_0p35 l=40 $ same, other side

* cml stage, cp in phase with ip
XM1 cn gp tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 m=2 mult=2 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ lvt, min L: switches fully with +-0.35 V at the gate; 12 um keeps the tank load ~15 fF
XM2 cp gn tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 m=2 mult=2 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ same, other side
XRL1 vdd cn vss sky130_fd_pr__res_high_po_2p85 l=13.7 $ ~1.7 k load: ~1 V swing at 600 uA; ~25 ps time constant on ~15 fF; 2.85 um wide: 0.3 % match, the RC sets the edge
XRL2 vdd cp vss sky130_fd_pr__res_high_po_2p85 l=13.7 $ same, other side
.ends lecor_obin
