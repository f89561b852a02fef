* lecor_div: divide-by-32 of the clock ck, cnt from the /8 node and div from the /32 node

* tspc divide-by-2, positive edge
.subckt lecor_div_tspc vdd vss clk qb rst
* stage 1: n1 = NOT qb while clk = 0
XM1 a1 qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series P pair 2/2: charges n1 within half a 4 GHz period
XM2 n1 clk a1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clock device next to n1
XM3 n1 qb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ single N, half the P pair's width
XMR n1 rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ reset: beats the series P pair (an effective 1 um P), small drain on n1
* stage 2: n2 precharged high while clk = 0, NOT n1 while clk = 1
XM4 n2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ precharge
XM5 n2 n1 b2 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ evaluate pair 1.5/1.5, lvt: discharges n2 in ~1/4 period
XM6 b2 clk vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ clock device at the bottom
* stage 3: qb = NOT n2 while clk = 1
XM7 qb n2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives its own D (3 um of gates) and the next stage's buffer
XM8 qb clk c3 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ clock device next to qb
XM9 c3 n2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series pair 1.5/1.5
.ends lecor_div_tspc

* static toggle flip-flop, positive edge
* The kit's standard flip-flops toggle at only 1.0 to 1.2 GHz at ss_hot, against 0.96 GHz needed at the first
* static stage at a 3.85 GHz input, so these are sized for margin. The reset holds q = 0 with or without a clock.
.subckt lecor_div_sff vdd vss clk q rst rstb
XIC1 ckb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ local clock inverter: the four TGs' complement
XIC2 ckb clk vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ P = 2 N
* master: transparent while clk = 0; d = qb (toggle)
XTM1 ma ckb qb vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ TG, N side on while clk = 0
XTM2 ma clk qb vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ TG, P side
XNM1 mb ma vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND(ma, rstb): mb = NOT ma, = 1 in reset
XNM2 mb rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND reset P
XNM3 mb ma nm vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ series N pair 1.2/1.2 ~ a 0.6 N
XNM4 nm rstb vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ reset N, static
XIM1 mc mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ master keeper inverter, small
XIM2 mc mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master keeper inverter, small
XTF1 ma clk mc vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper TG, on while clk = 1
XTF2 ma ckb mc vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ keeper TG, P side
* slave: transparent while clk = 1; sa = mb
XTS1 sa clk mb vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ TG, on while clk = 1
XTS2 sa ckb mb vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ TG, P side
XNS1 ns1 sa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR(sa, rst): q = NOT sa, = 0 in reset; series P pair 2/2
XNS2 q rst ns1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR reset P
XNS3 q sa vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ NOR N
XNS4 q rst vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ NOR reset N
XIS1 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ qb = NOT q: slave keeper and the toggle's D
XIS2 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ P = 2 N
XTG1 sa ckb qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave keeper TG, on while clk = 0 (qb = NOT q = sa)
XTG2 sa clk qb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ keeper TG, P side
.ends lecor_div_sff

.subckt lecor_div vdd vss rstb ck cnt div
XIR1 rst rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ rst = NOT rstb for the TSPC and NOR resets
XIR2 rst rstb vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ P = 2 N
XT1 vdd vss ck q1 rst lecor_div_tspc $ /2 at the full clock (up to 3.85 GHz and beyond)
XB1A q1b q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ buffer: keeps the next stage's four clock gates off q1's dynamic node
XB1B q1b q1 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08 $ P = 2 N
XT2 vdd vss q1b q2 rst lecor_div_tspc $ /4
XB2A q2b q2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ buffer to the first static stage's clock
XB2B q2b q2 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ P = 2 N
XS1 vdd vss q2b q3 rst rstb lecor_div_sff $ /8: cnt
XB3A q3i q3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ clock buffer for the next stage: its load on q3 no longer follows that stage's state
XB3B q3i q3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ P = 2 N, minimum
XB3C q3c q3i vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ drives the next stage's clock (as XB2A)
XB3D q3c q3i vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ P = 2 N
XS2 vdd vss q3c q4 rst rstb lecor_div_sff $ /16
XS3 vdd vss q4 q5 rst rstb lecor_div_sff $ /32: div
XOC1 cntb q3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ output buffer, two inverters: cnt in phase with q3
XOC2 cntb q3 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ first inverter small: light load on q3
XOC3 cnt cntb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the counter's input and its wire (~20 fF)
XOC4 cnt cntb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ P = 2 N
XOD1 divb q5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ output buffer for div
XOD2 divb q5 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ first inverter small
XOD3 div divb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the PFD and the logic's div_clk (~20 fF)
XOD4 div divb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ P = 2 N
Cwcnt cnt vss 10f $ wire load estimate: cnt route to the logic
Cwdiv div vss 10f $ wire load estimate: div route to the PFD and the logic
.ends lecor_div
