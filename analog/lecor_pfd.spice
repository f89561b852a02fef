* lecor_pfd: tri-state phase-frequency detector for the Lecor loop (100 MHz reference and divider).
* Two resettable edge-triggered flip-flops (D tied high) built from static CMOS NAND gates; their outputs are
* ANDed (NAND2, whose active-low output is the clear) and clear both flip-flops. The overlap of UP and DN that this
* leaves (the reset pulse: about 200 ps at tt, 250 ps at ss and -40 C) keeps the pump out of a dead zone.
* arm=1 (locked): an UP or DN that stays high for more than about 1 ns is cut at the outputs only. Each flip-flop
* state drives a rise-delay stage (res_high_po into MIM, fast discharge by an NMOS); when either delayed state
* is high and arm=1, both UP and DN outputs are gated off until that flip-flop is cleared. The flip-flops keep
* taking edges and clearing each other, so after a reference pause the first edges only reset the state.
* The delayed states fall a few gate delays after the flip-flops clear, so the gate never opens on a live pulse.
* Outputs up/upb and dn/dnb drive the pump's steering gates (two gate inputs each, about 10 fF).
* Logic gates: nfet_01v8 / pfet_01v8 at L = 0.15; junction areas from W x 0.29 um diffusion. pfet_01v8 has a
* high threshold (|Vgs| about 1.1 V at 1 uA/um), so the PMOS of the gates on the timing paths are widened.

* --- gates (P/N about 2:1 for equal edges) ---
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

* --- resettable flip-flop, D = 1: q rises on a rising ck; clrb = 0 clears it at once and holds it clear;
* after clrb returns, q waits for the next rising ck (the classic six-NAND edge-triggered latch pair) ---
.subckt lecor_pfd_dff ck clrb q vdd vss
* gates on the clear-to-q path (n2, qb, q: two gate delays, over half the reset pulse) at 2-4x the unit widths
Xn4 n3 clrb n4 vdd vss lecor_pfd_nand2
Xn1 n4 n2 n1 vdd vss lecor_pfd_nand2
Xn2 n1 ck clrb n2 vdd vss lecor_pfd_nand3 wn=2.52 wp=3.36
Xn3 n2 ck n4 n3 vdd vss lecor_pfd_nand3
Xq n2 qb q vdd vss lecor_pfd_nand2 wn=2.52 wp=3.36
Xqb q n3 clrb qb vdd vss lecor_pfd_nand3 wn=2.52 wp=3.36
.ends lecor_pfd_dff

* --- rise delay of about 1 ns: q high charges c through Rd (res_high_po, 12 k) into Cd (MIM, 53 fF);
* 0.69 Rd Cd ~ 0.45 ns to the threshold, plus the inverters and the slow ramp: 1.0 ns at tt. q low discharges c through the NMOS in tens of ps. ---
.subckt lecor_pfd_long q qdel vdd vss
Xi0 q qi vdd vss lecor_pfd_inv
* PMOS charges through Rd; NMOS resets c directly (fast)
XMP p qi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRd p c vss sky130_fd_pr__res_high_po_0p35 l=13
XMN c qi vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* Cd: 5 x 5 um MIM, about 53 fF, sets the 1 ns with Rd
XCd c vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xi1 c cb vdd vss lecor_pfd_inv
Xi2 cb qdel vdd vss lecor_pfd_inv
.ends lecor_pfd_long

.subckt lecor_pfd vdd vss ref div arm up upb dn dnb
Xfu ref clrb qu vdd vss lecor_pfd_dff
Xfd div clrb qd vdd vss lecor_pfd_dff
* reset: the NAND of both states is the clear itself (no added inverters): its delay (75 ps at tt) plus the
* flip-flop's two-gate clear-to-q path (130 ps) make the reset pulse. NMOS 3x: it drives six clear inputs
* (about 15 fF) low; its PMOS (release of the clear) is not on the critical path.
Xr0 qu qd clrb vdd vss lecor_pfd_nand2 wn=2.52 wp=1.26
* pulse cut while armed: either state high for over 1 ns gates both outputs
Xlu qu lu vdd vss lecor_pfd_long
Xld qd ld vdd vss lecor_pfd_long
Xcut lu ld arm en vdd vss lecor_pfd_oai21
* outputs: NAND with the enable (PMOS 1.5x: the output pulse keeps the flip-flop's width within 10 ps), then two
* equal-delay paths: a pass gate (always on) and an inverter for up (dn), two inverters for upb (dnb); the pass
* gate stands in for the first inverter's delay (PMOS 3x, to pass the rising edge), so the true and complement
* outputs cross within 5 ps and the pump's two steering switches change together (a 56 ps skew here cost
* 25 fC a cycle, a 73 ps static phase offset)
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
* wire load estimate: outputs run to the pump (about 50 um each)
Cwu up vss 5f
Cwub upb vss 5f
Cwd dn vss 5f
Cwdb dnb vss 5f
.ends lecor_pfd
