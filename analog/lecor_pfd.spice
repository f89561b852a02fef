* lecor_pfd: tri-state phase-frequency detector with a long-pulse cut and the wide level
* The reset pulse (about 200 ps at tt) keeps the pump out of a dead zone. With arm = 1 an up or dn held for
* more than about 1 ns is cut at the outputs only, and both flip-flops keep taking edges.
* pfet_01v8 has a high threshold (|vgs| about 1.1 V at 1 uA/um), so the pmos on the timing paths are widened.
* gates, p/n about 2:1 for equal edges
.subckt lecor_pfd_inv a y vdd vss wn=0.42 wp=0.84
XMN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends lecor_pfd_inv

.subckt lecor_pfd_nand2 a b y vdd vss wn=0.84 wp=0.84
* series NMOS at 2x unit width, parallel PMOS at the inverter's width
XMN1 y a m vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XMN2 m b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XMP1 y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XMP2 y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends lecor_pfd_nand2

.subckt lecor_pfd_nand3 a b c y vdd vss wn=1.26 wp=0.84
* three series NMOS at 3x unit width
XMN1 y a m1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XMN2 m1 b m2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XMN3 m2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XMP1 y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XMP2 y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XMP3 y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends lecor_pfd_nand3

.subckt lecor_pfd_nor2 a b y vdd vss wn=0.42 wp=1.68
* series PMOS at 2x the inverter's width
XMN1 y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XMN2 y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XMP1 y a p vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
XMP2 p b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends lecor_pfd_nor2

.subckt lecor_pfd_slow a y vdd vss l=1
* inverter at long L: a pulse's delay in one stage
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l={l} ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l={l} ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends lecor_pfd_slow

.subckt lecor_pfd_pass a y vdd vss wn=0.42 wp=0.42
* transmission gate held on: a delay element matched to an inverter, without inversion
XMN a vdd y vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XMP a vss y vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends lecor_pfd_pass

.subckt lecor_pfd_oai21 a b c y vdd vss
* y = not((a or b) and c): the output gate's enable, c = arm, a/b = the delayed flip-flop states
XMN1 y c m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN2 m a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN3 m b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP1 y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMP2 y a p vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMP3 p b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends lecor_pfd_oai21

* resettable flip-flop, d = 1, six-nand edge-triggered
.subckt lecor_pfd_dff ck clrb q vdd vss
* gates on the clear-to-q path (n2, qb, q: two gate delays, over half the reset pulse) at 2-4x the unit widths
Xn4 n3 clrb n4 vdd vss lecor_pfd_nand2
Xn1 n4 n2 n1 vdd vss lecor_pfd_nand2
Xn2 n1 ck clrb n2 vdd vss lecor_pfd_nand3 wn=2.52 wp=3.36
Xn3 n2 ck n4 n3 vdd vss lecor_pfd_nand3
Xq n2 qb q vdd vss lecor_pfd_nand2 wn=2.52 wp=3.36
Xqb q n3 clrb qb vdd vss lecor_pfd_nand3 wn=2.52 wp=3.36
.ends lecor_pfd_dff

* d flip-flop for the wide level, unit gates
.subckt lecor_pfd_dffd ck d q vdd vss
Xn4 n3 d n4 vdd vss lecor_pfd_nand2
Xn1 n4 n2 n1 vdd vss lecor_pfd_nand2
Xn2 n1 ck n2 vdd vss lecor_pfd_nand2
Xn3 n2 ck n4 n3 vdd vss lecor_pfd_nand3
Xq n2 qb q vdd vss lecor_pfd_nand2
Xqb q n3 qb vdd vss lecor_pfd_nand2
.ends lecor_pfd_dffd

* rise delay: 1.1 ns at tt (0.79 ns ff_cold, 1.58 ns ss_hot), fast discharge
.subckt lecor_pfd_long q qdel vdd vss
Xi0 q qi vdd vss lecor_pfd_inv
* PMOS charges through Rd; NMOS resets c directly (fast)
XMP p qi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRd p c vss sky130_fd_pr__res_high_po_0p35 l=13
XMN c qi vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* Cd: 5 x 5 um MIM, 53 fF, sets the 1 ns with Rd (12 k)
XCd c vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xi1 c cb vdd vss lecor_pfd_inv
Xi2 cb qdel vdd vss lecor_pfd_inv
.ends lecor_pfd_long

.subckt lecor_pfd vdd vss ref div arm up upb dn dnb wide
Xfu ref clrbu qu vdd vss lecor_pfd_dff
Xfd div clrbd qd vdd vss lecor_pfd_dff
* reset: one nand3 per flip-flop is its clear, same input order so both clears fall together
* Its delay and the two-gate clear-to-q path (130 ps) make the reset pulse, 157 ps at ff_cold and 245 ps at ss
* and -40 C. The nmos are 5x for three clear inputs (about 8 fF).
Xru qu qd nsd clrbu vdd vss lecor_pfd_nand3 wn=2.1 wp=0.84
Xrd qu qd nsu clrbd vdd vss lecor_pfd_nand3 wn=2.1 wp=0.84
* stale state while armed
* A state held past the rise delay while its own clock is low is over half a period old. The other side's
* edge then clears it alone and keeps its own state, so after a reference pause the returning edge is compared
* with the next divider edge. The delayed lu and ld are used so there is no race with a state just set.
Xsu lu refb arm nsu vdd vss lecor_pfd_nand3
Xsd ld divb arm nsd vdd vss lecor_pfd_nand3
* pulse cut while armed: either state high for over 1 ns gates both outputs
Xlu qu lu vdd vss lecor_pfd_long
Xld qd ld vdd vss lecor_pfd_long
Xcut lu ld arm en vdd vss lecor_pfd_oai21
* outputs: nand with the enable, then a pass gate and an inverter for up, two inverters for upb
* The pass gate stands in for the first inverter's delay, so true and complement cross within 5 ps and the
* pump's steering switches change together. A 56 ps skew here cost 25 fC a cycle, a 73 ps static phase offset.
Xgu qu en xu vdd vss lecor_pfd_nand2 wn=0.84 wp=1.26
Xpu xu pu vdd vss lecor_pfd_pass wn=0.42 wp=1.26
Xou pu up vdd vss lecor_pfd_inv wn=1.26 wp=2.52
Xbu1 xu yu vdd vss lecor_pfd_inv wn=0.6 wp=1.2
Xbu2 yu upb vdd vss lecor_pfd_inv wn=1.26 wp=2.52
Xgd qd en xd vdd vss lecor_pfd_nand2 wn=0.84 wp=1.26
Xpd xd pd vdd vss lecor_pfd_pass wn=0.42 wp=1.26
Xod pd dn vdd vss lecor_pfd_inv wn=1.26 wp=2.52
Xbd1 xd yd vdd vss lecor_pfd_inv wn=0.6 wp=1.2
Xbd2 yd dnb vdd vss lecor_pfd_inv wn=1.26 wp=2.52
* wide: a flag latch set by each rise of lu or ld, sampled about 0.8 ns after each reference edge, then cleared
* A state held across the sample counts for the cycle it rose in, and for the next one only if still held at
* the next sample.
* one unit inverter on each input, equal loads on ref and div
Xir ref refb vdd vss lecor_pfd_inv
Xid div divb vdd vss lecor_pfd_inv
* sample clock rck: rise delay as in lecor_pfd_long with Rd at 5.5 k, 0.8 ns at tt
* It ends before an up that began at the edge reaches the rise delay, at every corner, because both follow the
* same resistor and capacitor.
XMwp wrp refb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRw wrp wrc vss sky130_fd_pr__res_high_po_0p35 l=6
XMwn wrc refb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XCw wrc vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xwr1 wrc wrcb vdd vss lecor_pfd_inv
Xwr2 wrcb rck vdd vss lecor_pfd_inv
Xwn lu ld swb vdd vss lecor_pfd_nor2
Xwi swb sw vdd vss lecor_pfd_inv
* set pulse: sw up and not yet through the slow inverter (L = 0.6: over two latch gate delays)
Xwe1 sw we1 vdd vss lecor_pfd_slow l=0.6
Xwe sw we1 wsetb vdd vss lecor_pfd_nand2
* flag latch: clear over set
Xwl1 wsetb wlb wl vdd vss lecor_pfd_nand2
Xwl2 wl wclrb wlb vdd vss lecor_pfd_nand2
* sampled: the flag or a state high now
Xwd wlb swb wd vdd vss lecor_pfd_nand2
Xws rck wd wq vdd vss lecor_pfd_dffd
* clear pulse: rck up and not yet through the slow inverter (L = 1: past the sample's hold time, and long
* enough to clear the latch)
Xwp1 rck wp1 vdd vss lecor_pfd_slow l=1
Xwc rck wp1 wclrb vdd vss lecor_pfd_nand2
* output: two inverters, the second 2x for the line to the synchroniser
Xwo1 wq wqb vdd vss lecor_pfd_inv
Xwo2 wqb wide vdd vss lecor_pfd_inv wn=0.84 wp=1.68
* wire load estimate: outputs run to the pump (about 50 um each)
Cwu up vss 5f
Cwub upb vss 5f
Cwd dn vss 5f
Cwdb dnb vss 5f
Cwr refb vss 1f
Cwdv divb vss 1f
.ends lecor_pfd
