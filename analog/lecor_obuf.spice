* lecor_obuf: CML-to-CMOS buffer for one tank phase, with an ungated clock ck and a gated output out.
*
* ip/in: tank nodes (DC near vdd, about +-0.4 V), into the input stage lecor_obin: AC-coupled through MIM into
* an NMOS CML pair (600 uA tail, 24 x ib, ~1 V swing) whose gates sit at vcm from the 25 uA bias (ib), so no
* gate sees the tank's DC (oxide limit). The CML pair drives, through a second MIM coupling, two self-biased
* inverters (stage 1: a res_high_po from output to input holds each at its own trip point, so the duty cycle
* centres on 50 %). x1p is in phase with ip, x1n opposite.
* ck  = NOT x1n: the ungated clock in phase with ip (drives the divider, a dummy load or the sampler).
* out = NOT NAND(x1p, en_r) = ip-phase AND en_r, drives 20 fF. ck and out hang off different stage-1 rails,
*       so the load on ck does not reach out. Each rail carries a dummy of the other rail's gate.
* en_r is en through a master latch (transparent while the phase is high) and a slave latch (transparent
* only while the phase is low), so en_r changes just after a falling edge, while x1p holds the NAND high, and
* is steady when the phase rises: out never makes a pulse narrower than a normal one, even for an asynchronous
* en. The slave drives the NAND's small enable inputs directly (one gate from the clock edge to en_r).
* Speed: the kit's inverter is ~25 ps at fan-out 1, so CML plus two CMOS stages (ck) or three (out) take
* 97 / 137 ps at tt (div bench), well above a 40 ps budget; the CMOS stages use nfet_01v8_lvt pull-downs
* for speed (pfet lvt needs L >= 0.35).
* Junction areas: ad = as = 0.29 x w, pd = ps = 2 x (w + 0.29) (one contacted diffusion end).
.subckt lecor_obuf vdd vss ip in en ib ck out

* ---- input stage: bias, input coupling, CML pair with its tail and loads (cp in phase with ip, cn opposite)
XIN vdd vss ip in ib cp cn lecor_obin

* ---- CML to CMOS: AC coupling into self-biased inverters (stage 1)
XCC1 cp ap sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 98 fF: ~4x stage 1's gate, ~80 % of the CML swing passes
XCC2 cn an sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ same, other rail
XRF1 x1n ap vss sky130_fd_pr__res_high_po_0p35 l=50 $ ~48 k feedback holds ap at the trip point (duty 50 %); 48 k x 98 fF = 4.7 ns >> period, settles in ~20 ns
XRF2 x1p an vss sky130_fd_pr__res_high_po_0p35 l=50 $ same, other rail
XN1A x1n ap vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stage 1: fan-out ~1.5 onto the ck driver (or NAND), a dummy and four latch clocks; lvt for speed
XP1A x1n ap vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ P = 2 N
XN1B x1p an vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same, other rail
XP1B x1p an vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ same, other rail

* ---- ck = NOT x1n (ungated)
XN3 ck x1n vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ drives ~15-20 fF (TSPC input, dummy load or sampler) plus wire
XP3 ck x1n vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ P = 2 N
Cwck ck vss 3f $ wire load estimate: ck route to its divider, dummy load or sampler
XN3D ckd x1p vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ dummy of XN3 on x1p: equal rail loads, equal rail delays
XP3D ckd x1p vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ dummy of XP3

* ---- out = NOT g, g = NAND(x1p, en_r)
XN5A g x1p n5 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ clock device next to the output; series pair 4/4 ~ a 2 um N
XN5B n5 en_r vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ enable device at the bottom: static while enabled
XP5A g x1p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pull-up matched to the series N pair
XP5B g en_r vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ holds g high while disabled only: small, so en_r is a light load
XN6 out g vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives 20 fF plus wire
XP6 out g vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ P = 2 N
Cwout out vss 2f $ wire load estimate: out route to the cell edge
XN5D gd x1n n5d vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dummy of XN5A on x1n
XN5E n5d vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dummy of XN5B, always on
XP5D gd x1n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ dummy of XP5A

* ---- enable retiming (a flip-flop on the phase's falling edge): master latch transparent while the phase is
* high (x1p=1), slave transparent only while it is low (x1n=1). Static C2MOS latches.
* master: tri-state inverter en -> mb, on while x1p=1
XML1 ml1 en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ N 1 / P 2 stacks: mb settles within the high half-period at ss_hot
XML2 mb x1n ml1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clock
XML3 mb x1p ml3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clock
XML4 ml3 en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ data
XML5 m mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ keeper inverter, minimum
XML6 m mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper inverter, minimum
* master keeper: tri-state m -> mb, on while x1n=1
XML7 ml7 m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ keeper, minimum
XML8 mb x1p ml7 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ clock
XML9 mb x1n ml9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clock
XML10 ml9 m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper, minimum
* slave: tri-state inverter mb -> en_r, on while x1n=1 (phase low); it drives the NAND's enable inputs directly
XSL1 sl1 mb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ N 2 / P 4 stacks: en_r (~6 um of gates) settles well inside the low half-period
XSL2 en_r x1p sl1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ clock
XSL3 en_r x1n sl3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clock
XSL4 sl3 mb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ data
XSL5 eb en_r vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ keeper inverter, minimum
XSL6 eb en_r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper inverter, minimum
* slave keeper: tri-state eb -> en_r, on while x1p=1
XSL7 sl7 eb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ keeper, minimum
XSL8 en_r x1n sl7 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ clock
XSL9 en_r x1p sl9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clock
XSL10 sl9 eb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper, minimum
.ends lecor_obuf
