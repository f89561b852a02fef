* lecor_sampler: reads the ring's mode. Three StrongARM sense latches, clocked by ck0's rising edge, compare
* ck1, ck2, ck3 (each buffered) with their own complements (one inverter earlier): a full-swing differential
* input makes the decision as fast for a falling input as for a rising one, so both edges see the same
* sampling instant (a comparison with vdd/2 decided 1s fast and 0s slowly: ~40 ps apart). An SR latch
* holds each decision for the cycle. ordN = the sample of ck(N+1):
* forward 45-degree mode 000, 45 backward 111, 135 forward 010, 135 backward 101.
* Clock-loss detector: every falling edge of ck0 pumps node alive up to vdd through two series PMOS that
* conduct only for a ~60 ps window after the edge; a mirror of ib (10 uA in, 7.5 uA bleed) discharges alive
* through 112 fF, so 15-20 ns without an edge takes alive below the detector's trip, and ord is forced to 111
* (a stopped ring, stopped high, low or mid-rail, never reads forward; from power-up the outputs also read 111
* for the first ~5 ns of clock, while alive is pumped up).
* Every input (ck0..ck3) sees one identical inverter, so the four phases carry the same sampler load; the
* clock and data paths share the same two first inverters, and each data path adds a delay pair that stands
* for the latch's own decision time, so the sampling instant sits near ck0's edge.
* Junction areas: ad = as = 0.29 x w, pd = ps = 2 x (w + 0.29).

* ---------------------------------------------------------------- one sense latch with its SR latch
* inputs: clk (sense on its rising edge), d and its complement db; output q (1 when d > db at the edge), qb
.subckt lecor_sampler_sa vdd vss clk d db q qb
XM0 tl clk vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ tail switch, 1.5x an input device: fast turn-on sets the sampling instant
XM1 x1 d tl vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input pair, lvt, 4 um: discharges x and the outputs in ~30 ps, so the latch decides near the edge
XM2 x2 db tl vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input pair, complement side
XM3 on op x1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cross-coupled N
XM4 op on x2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cross-coupled N
XM5 on op vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cross-coupled P
XM6 op on vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cross-coupled P
XM7 on clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ precharge outputs while clk = 0: 2 um restores a fully discharged output in the ~80 ps low phase at ss_hot
XM8 op clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ precharge
XM9 x1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge internal nodes: no memory of the last decision
XM10 x2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge
* NAND SR latch: on (low when d was high) sets q; op resets it; both high (precharge) holds
XS1 q on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ q = NAND(on, qb), minimum: loads on/op equally
XS2 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum
XS3 q on s3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series pair 0.84/0.84
XS4 s3 qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series pair
XS5 qb op vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ qb = NAND(op, q)
XS6 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum
XS7 qb op s7 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series pair
XS8 s7 q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series pair
.ends lecor_sampler_sa

* ---------------------------------------------------------------- the sampler
.subckt lecor_sampler vdd vss ck0 ck1 ck2 ck3 ord0 ord1 ord2 ib
* input inverters, identical on all four phases (the load each phase sees)
XI0A c0b ck0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3 um of gates per phase (~5 fF); fan-out ~4 onto the second inverter
XI0B c0b ck0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ P = 2 N
XI1A d1b ck1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XI0A
XI1B d1b ck1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XI0B
XI2A d2b ck2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same
XI2B d2b ck2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same
XI3A d3b ck3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same
XI3B d3b ck3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same
* second inverters: identical on the clock and data paths (N 6 / P 12). The clock one drives three latches'
* clock gates and the Schmitt trigger; each data one drives a trimmed dummy gate load and a delay pair (XF, XG) that
* holds the data back as long as the latch takes to decide after its clock edge. XF's strong P (P/N ~ 5)
* and XG's strong N (P/N = 1) bring the crossing of d and its complement f for a falling input close to that
* for a rising one. Scratch runs at 3.2 GHz (ideal 30 ps edges through 200 ohm): all four mode codes read
* right at tt, ss_hot and ff_cold; before the clock path was made N 6 / P 12 (and the output precharge 2 um),
* ss_hot misread two modes: the outputs did not precharge in the short low phase of a slow clock.
XC0A clk c0b vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6 $ fan-out ~2 onto 39 um of clock and Schmitt gates: sharp clock edges, full precharge at ss_hot
XC0B clk c0b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ P = 2 N
XD1A e1 d1b vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6 $ same as XC0A
XD1B e1 d1b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ same as XC0B
XY1N vss e1 vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.81 as=0.81 pd=6.18 ps=6.18 $ dummy gate load, trimmed (0.15 of the clock path's N gates) to centre the sampling instant on ck0's edge
XY1P vdd e1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ dummy gate load, 0.15 of the clock path's P gates
XF1A f1 e1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ delay pair; strong P: f rises about as fast as it falls
XF1B f1 e1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ weak N: with XF.A, P/N ~ 5
XG1A d1 f1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the input gate; P = N: d falls as fast as f rises
XG1B d1 f1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ P = N (strong N)
XD2A e2 d2b vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6 $ same
XD2B e2 d2b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ same
XY2N vss e2 vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.81 as=0.81 pd=6.18 ps=6.18 $ same
XY2P vdd e2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ same
XF2A f2 e2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ delay pair; strong P: f rises about as fast as it falls
XF2B f2 e2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ weak N: with XF.A, P/N ~ 5
XG2A d2 f2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the input gate; P = N: d falls as fast as f rises
XG2B d2 f2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ P = N (strong N)
XD3A e3 d3b vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6 $ same
XD3B e3 d3b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ same
XY3N vss e3 vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.81 as=0.81 pd=6.18 ps=6.18 $ same
XY3P vdd e3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ same
XF3A f3 e3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ delay pair; strong P: f rises about as fast as it falls
XF3B f3 e3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ weak N: with XF.A, P/N ~ 5
XG3A d3 f3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the input gate; P = N: d falls as fast as f rises
XG3B d3 f3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ P = N (strong N)
* the three sense latches
XSA1 vdd vss clk d1 f1 q1 q1b lecor_sampler_sa $ ord0 <- ck1, compared with its own complement f1
XSA2 vdd vss clk d2 f2 q2 q2b lecor_sampler_sa $ ord1 <- ck2
XSA3 vdd vss clk d3 f3 q3 q3b lecor_sampler_sa $ ord2 <- ck3

* ---- clock-loss detector
XNB1 ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ib diode, four units, long L for matching at 10 uA
XNB2 alive ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 m=3 mult=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three units: 7.5 uA bleed
XCA alive vss sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5 $ 112 fF: 7.5 uA takes it from its pumped ~1.45 V to the ~0.9 V trip in ~10 ns, 15-18 ns after a stop counting the stopping clock's last edges
* a stopped ring leaves ck0 at any DC level, mid-rail included; a Schmitt trigger squares clk first, so a DC
* input gives a static ks and no pump window
XST1 sp1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ Schmitt, P stack (3 um: toggles at 3.85 GHz at ss_hot)
XST2 sy clk sp1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ Schmitt, P stack (3 um: toggles at 3.85 GHz at ss_hot)
XST3 sy clk sn1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ Schmitt, N stack (1.5 um)
XST4 sn1 clk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ Schmitt, N stack (1.5 um)
XST5 sp1 sy vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ hysteresis feedback, 1/7 of the P stack: a small hysteresis, enough to square a DC input
XST6 sn1 sy vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ hysteresis feedback
XKS1 ks sy vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ks = NOT sy, in phase with clk
XKS2 ks sy vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ P = 2 N
* pump window: w3 = NOT ks delayed by three inverters; the PMOS pair conducts while ks = 0 and w3 = 0,
* i.e. for ~60 ps after each falling edge of ck0 only; a clock stopped high, low or mid-rail leaves it off
XE1A w1 ks vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum inverter, ~20 ps: three of them set a ~60 ps pump window
XE1B w1 ks vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter
XE2A w2 w1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum inverter
XE2B w2 w1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter
XE3A w3 w2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum inverter
XE3B w3 w2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter
XP1 pp ks vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pump, on while ks = 0
XP2 alive w3 pp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pump, on while w3 = 0: series pair ~ 3 k, ~100 uA for ~60 ps (6 fC) against a 2.3 fC bleed per cycle
* detector: dead = NOT alive (long-L inverter: small crowbar while alive decays), ok = NOT dead
XK1A dead alive vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ long L: a few uA crowbar at the trip; P 3.5x N puts the trip near 0.9 V (0.55 V with equal widths at ss_hot)
XK1B dead alive vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long L
XK2A ok dead vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ restores a sharp edge
XK2B ok dead vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ P = 2 N
* outputs: ordN = qN OR dead = NAND(qNb, ok)
XO1A ord0 q1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ NAND to the logic's synchroniser: slow output, minimum devices
XO1B ord0 ok vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ forces 1 when the clock is lost
XO1C ord0 q1b o1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series pair
XO1D o1 ok vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series pair
XO2A ord1 q2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same
XO2B ord1 ok vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same
XO2C ord1 q2b o2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same
XO2D o2 ok vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same
XO3A ord2 q3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same
XO3B ord2 ok vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same
XO3C ord2 q3b o3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same
XO3D o3 ok vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same
Cword ord0 vss 5f $ wire load estimate: ord0 route to the logic
Cword1 ord1 vss 5f $ wire load estimate
Cword2 ord2 vss 5f $ wire load estimate
.ends lecor_sampler
