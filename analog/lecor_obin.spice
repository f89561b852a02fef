* lecor_obin: the buffer's input stage, all that a tank node sees of lecor_obuf (its parent).
* cp in phase with ip, cn opposite; ib takes 25 uA in and sits at vcm (1.38-1.44 V over the corners).
* Junction areas: ad = as = 0.29 x w, pd = ps = 2 x (w + 0.29) (one contacted diffusion end).
.subckt lecor_obin vdd vss ip in ib cp cn

* ---- bias: ib (25 uA in) -> vcm (CML gate bias) and ntail (tail mirror)
XMB1 ib ib ntail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica of one CML side at its current density (12/300 = 1/25): vcm - ntail = Vgs of the pair
XMB2 ntail ntail vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ tail-mirror diode, lvt and wide: low Vgs keeps vcm (the ib node) 0.27 V below vdd at ss_hot for the bias's PMOS; L = 2x min
XCB1 ib vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ ~130 fF: holds vcm quiet against the two gate-bias resistors' common-mode kick
XMT tail ntail vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 m=24 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ tail 24 x 25 uA = 600 uA: ~1 V CML swing on 1.7 k, so stage 1 switches hard

* ---- input coupling: the tank's DC never reaches a gate (oxide limit); load on the tank ~ 50 fF in series with ~20 fF
XCI1 ip gp sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF: ~2.5x the pair's gate load, ~70 % of the tank swing reaches the gate (the pair switches with half)
XCI2 in gn sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ same, other side
XRI1 gp ib vss sky130_fd_pr__res_high_po_0p35 l=40 $ ~38 k to vcm: high-pass corner ~70 MHz, far below 3.2 GHz
XRI2 gn ib vss sky130_fd_pr__res_high_po_0p35 l=40 $ same, other side

* ---- CML stage
XM1 cn gp tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 m=2 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ lvt, min L: switches fully with +-0.35 V at the gate; 12 um keeps the tank load ~15 fF
XM2 cp gn tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 m=2 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ same, other side
XRL1 vdd cn vss sky130_fd_pr__res_high_po_0p69 l=2.5 $ ~1.7 k load: ~1 V swing at 600 uA; ~25 ps time constant on ~15 fF
XRL2 vdd cp vss sky130_fd_pr__res_high_po_0p69 l=2.5 $ same, other side
.ends lecor_obin
