* lecor_obuf: cml-to-cmos buffer for one tank phase, with an ungated clock ck and a gated output out
* The cmos stages use nfet_01v8_lvt pull-downs for speed, because pfet lvt needs L >= 0.35.
.subckt lecor_obuf vdd vss ip in en ib ck out

* input stage, cp in phase with ip
XIN vdd vss ip in ib cp cn lecor_obin

* cml to cmos: ac coupling into self-biased inverters (stage 1), then ac coupling into a second pair of
* self-biased inverters (stage 2)
* Two stages, because at ss, 1.71 V, -40 C a self-biased inverter sits near its thresholds (the pfet's |Vt| near 1 V)
* and the bias's current is ~30 % low: one stage at 7 / 14 draws 42 uA at its trip point (308 at tt) and swings only
* 0.31-0.96 V there (hand runs), which leaves the retiming latches half open. Stage 1 drives stage 2 alone, so it is
* small (a lighter load on cp and cn), and stage 2 drives the clocks. Each stage holds its own trip point through its
* feedback resistor, so the duty stays near 50 % at every corner and each stage rests at its trip point at the
* operating point (dc-coupled, stage 2's output would sit wherever the two stages' trip offset sends it).
XCC1 cp ap sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 98 fF: ~88 % of the CML swing reaches stage 1's gate (hand runs at tt and ss, -40 C)
XCC2 cn an sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ same, other rail
XRF1 x1n ap vss sky130_fd_pr__res_high_po_0p35 l=50 $ ~48 k feedback holds ap at the trip point (duty 50 %); 48 k x 98 fF = 4.7 ns >> period
XRF2 x1p an vss sky130_fd_pr__res_high_po_0p35 l=50 $ same, other rail
XN1A x1n ap vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stage 1: 4 / 8 drives stage 2's coupling alone; x1n, x1p 0.18-1.10 V at ss, 1.71 V, -40 C (hand runs, ideal tank sines)
XP1A x1n ap vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ P = 2 N
XN1B x1p an vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same, other rail
XP1B x1p an vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same, other rail
XCC3 x1n bp sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 98 fF: 84-88 % of stage 1's swing reaches stage 2's gate (hand runs); 9 x 9 gained 0.02 V at ss, -40 C
XCC4 x1p bn sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ same, other rail
XRF3 x2p bp vss sky130_fd_pr__res_high_po_0p35 l=50 $ ~48 k feedback holds bp at stage 2's trip point, as XRF1 does for stage 1
XRF4 x2n bn vss sky130_fd_pr__res_high_po_0p35 l=50 $ same, other rail
XN2A x2p bp vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ stage 2: 5 / 10 drives the NAND (or the ck driver) and the latch clocks, ~35 fF: x2n, x2p 0.01-1.57 / 0.02-1.49 V at ss, 1.71 V, -40 C; 6 / 12 gained nothing there and cost power
XP2A x2p bp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ P = 2 N
XN2B x2n bn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ same, other rail
XP2B x2n bn vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same, other rail

* ungated clock
* ck and out hang off different rails of stage 2, two inverters from cp and cn, so the load on ck does not
* reach out.
XN3 ck x2n vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ drives ~15-20 fF (TSPC input, dummy load or sampler) plus wire
XP3 ck x2n vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ P = 2 N
Cwck ck vss 3f $ wire load estimate: ck route to its divider, dummy load or sampler

* gated output, out = x2p and en_r
XN5A g x2p n5 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ clock device next to the output; series pair 6/6 ~ a 3 um N: fast g edge, 1.5x the area of 4/4 for match
XN5B n5 en_r vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ enable device at the bottom: static while enabled
XP5A g x2p vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ pull-up matched to the series N pair
XP5B g en_r vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ holds g high while disabled only: small, so en_r is a light load
XN6 out g vss vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ drives 20 fF plus wire; 1.5x the first cut for edge rate and match
XP6 out g vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ P = 2 N
Cwout out vss 2f $ wire load estimate: out route to the cell edge

* enable retiming: three latches open while the phase is low, high and low
* en_r changes only while the phase is low, when x2p holds the nand high. An en that changes as a latch closes
* has half a period to resolve before the next one closes, so en_r is at a rail even for an asynchronous en.
XEI1 e1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ en input, minimum: a light load on the shared en net, so its edge stays fast
XEI2 e1 en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ en input, minimum
XEI3 e2 e1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ taper
XEI4 e2 e1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ taper
XEI5 e3 e2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives L1's pass gate: a sharp edge, so L1 spends little time at a mid level
XEI6 e3 e2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same
* L1: e3 -> s1, on while x2n=1
XLA1 e3 x2n s1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pass N
XLA2 e3 x2p s1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pass P: N 2 / P 4, s1 follows e3 within ~30 ps at ss_hot
XLA3 s1b s1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unstacked inverter: drives L2's pass gate and the keeper
XLA4 s1b s1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same
XLA5 la5 s1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ keeper, minimum: stronger keepers left ngspice no operating point at ff_cold
XLA6 s1 x2n la5 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clock
XLA7 s1 x2p la7 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clock
XLA8 la7 s1b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper
* L2: s1b -> s2, on while x2p=1
XML1 s1b x2p s2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pass N
XML2 s1b x2n s2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pass P
XML3 s2b s2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unstacked inverter: drives L3's pass gate and the keeper
XML4 s2b s2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same
XML5 ml5 s2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ keeper, minimum, on while x2n=1
XML6 s2 x2p ml5 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clock
XML7 s2 x2n ml7 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clock
XML8 ml7 s2b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper
* L3: s2b -> s3, on while x2n=1; its inverter is en_r
XSL1 s2b x2n s3 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pass N
XSL2 s2b x2p s3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pass P
XSL3 en_r s3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the NAND's enable inputs (~8 um of gates) well inside the low half at ss_hot
XSL4 en_r s3 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same
XSL5 sl5 en_r vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ keeper, minimum, on while x2p=1: holds s3, so en_r, while the phase is high
XSL6 s3 x2n sl5 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clock
XSL7 s3 x2p sl7 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clock
XSL8 sl7 en_r vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper
.ends lecor_obuf
