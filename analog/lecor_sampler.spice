* lecor_sampler: reads the ring's mode. Three StrongARM sense latches, clocked by ck0's rising edge, compare
* ck1, ck2, ck3 (each buffered) with their own complements (one inverter earlier): a full-swing differential
* input makes the decision as fast for a falling input as for a rising one, so both edges see the same
* sampling instant (a comparison with vdd/2 decided 1s fast and 0s slowly: ~40 ps apart). An SR latch
* holds each decision for the cycle. ordN = the sample of ck(N+1):
* forward 45-degree mode 000, 45 backward 111, 135 forward 010, 135 backward 101.
* Clock-loss detector: a bucket pump on clk, through a Schmitt trigger. An 18 fF MIM fills to vdd while clk
* is high and empties into node alive (66 fF) while clk is low, so every cycle moves charge whatever the
* timing of the edges; a mirror of ib (10 uA in, 7.5 uA bleed) discharges alive, and 12-19 ns after the last
* edge alive is below the detector's trip and ord is forced to 111 (a stopped ring, stopped high, low or
* mid-rail, moves no charge and never reads forward; from power-up the outputs also read 111 for the first
* ~3 ns of clock, while alive is pumped up).
* Every input (ck0..ck3) sees one identical inverter, so the four phases carry the same sampler load; the
* clock and data paths share the same four inverters, and each data path adds a delay pair that stands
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
* four inverters a phase, identical on the clock path and the three data paths, each stage about twice
* the last: fan-out 2 keeps full-swing edges inside a 3.7 GHz half period at the slow and skewed corners
XI0A c0b ck0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input, 3 um of gates per phase (~5 fF): the load each phase sees, copied by lecor_dload
XI0B c0b ck0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ P = 2 N
XI1A d1b ck1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XI0A
XI1B d1b ck1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XI0B
XI2A d2b ck2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XI0A
XI2B d2b ck2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XI0B
XI3A d3b ck3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XI0A
XI3B d3b ck3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XI0B
XA0A c0a c0b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fan-out 2 from the input inverter
XA0B c0a c0b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ P = 2 N
XA1A d1a d1b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XA0A
XA1B d1a d1b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XA0B
XA2A d2a d2b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XA0A
XA2B d2a d2b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XA0B
XA3A d3a d3b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XA0A
XA3B d3a d3b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XA0B
XB0A c0c c0a vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fan-out 2
XB0B c0c c0a vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ P = 2 N
XB1A d1c d1a vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as XB0A
XB1B d1c d1a vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XB0B
XB2A d2c d2a vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as XB0A
XB2B d2c d2a vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XB0B
XB3A d3c d3a vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as XB0A
XB3B d3c d3a vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XB0B
* last inverters: the clock one drives three latches' clock gates and the Schmitt trigger; each data one
* drives a trimmed dummy gate load and a delay pair (XF, XG) that holds the data back as long as the latch
* takes to decide after its clock edge. XF's strong P (P/N ~ 5) and XG's strong N (P/N = 1) bring the
* crossing of d and its complement f for a falling input close to that for a rising one.
XC0A clk c0c vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ fan-out 1.75; drives 51 um of latch-clock and Schmitt gates (fan-out 2.4): full precharge at ss_hot
XC0B clk c0c vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ P = 2 N
XD1A e1 d1c vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ same as XC0A
XD1B e1 d1c vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ same as XC0B
XY1N vss e1 vss vss sky130_fd_pr__nfet_01v8 w=10.5 l=0.15 ad=3.045 as=3.045 pd=21.58 ps=21.58 $ dummy gate load, trimmed to centre the sampling instant on ck0's edge
XY1P vdd e1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ dummy gate load
XF1A f1 e1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ delay pair; strong P: f rises about as fast as it falls
XF1B f1 e1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ weak N: with XF.A, P/N ~ 5
XG1A d1 f1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the input gate; P = N: d falls as fast as f rises
XG1B d1 f1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ P = N (strong N)
XD2A e2 d2c vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ same as XC0A
XD2B e2 d2c vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ same as XC0B
XY2N vss e2 vss vss sky130_fd_pr__nfet_01v8 w=10.5 l=0.15 ad=3.045 as=3.045 pd=21.58 ps=21.58 $ same
XY2P vdd e2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same
XF2A f2 e2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ delay pair; strong P: f rises about as fast as it falls
XF2B f2 e2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ weak N: with XF.A, P/N ~ 5
XG2A d2 f2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the input gate; P = N: d falls as fast as f rises
XG2B d2 f2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ P = N (strong N)
XD3A e3 d3c vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ same as XC0A
XD3B e3 d3c vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ same as XC0B
XY3N vss e3 vss vss sky130_fd_pr__nfet_01v8 w=10.5 l=0.15 ad=3.045 as=3.045 pd=21.58 ps=21.58 $ same
XY3P vdd e3 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same
XF3A f3 e3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ delay pair; strong P: f rises about as fast as it falls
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
XCA alive vss sky130_fd_pr__cap_mim_m3_1 w=5.75 l=5.75 $ 66 fF: 7.5 uA takes it from its pumped 1.55-1.75 V to the 0.4-0.65 V trip in ~10 ns, 12-19 ns after a stop counting the stopping clock's last edges
* a stopped ring leaves ck0 at any DC level, mid-rail included; a Schmitt trigger squares clk first, so a DC
* input gives static, full-rail sy and ks
XST1 sp1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ Schmitt, P stack
XST2 sy clk sp1 vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ Schmitt, P stack
XST3 sy clk sn1 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ Schmitt, N stack
XST4 sn1 clk vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ Schmitt, N stack
XST5 sp1 sy vss vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ hysteresis feedback, a small share of the stacks: enough to square a DC input
XST6 sn1 sy vdd vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ hysteresis feedback
XKS1 ks sy vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ks = NOT sy, in phase with clk
XKS2 ks sy vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ P = 2 N
* bucket pump: cb fills to vdd while clk is high (sy = 0) and empties into alive while clk is low (ks = 0).
* Each cycle moves cb x (vdd - alive) whatever the edges' timing; a static clock leaves one switch off, so a
* stopped ring moves no charge. The two switches overlap only for a gate delay at clk's rising edge, which
* adds charge while the clock runs and needs no overlap to work.
XP1 cb sy vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fill switch: 3 um: fills and empties the bucket within a half period at ss_cold
XP2 alive ks cb vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ share switch: same size
XCB cb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ 18 fF: moves 18 fF x (vdd - alive) a cycle; at 3.2 GHz alive settles ~0.15 V below vdd against the 7.5 uA bleed
* detector: dead = NOT alive (long-L inverter: small crowbar while alive decays), ok = NOT dead
XK1A dead alive vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ long L: a few uA crowbar at the trip; P 3.5x N: trip 0.4-0.65 V, near the nfet threshold
XK1B dead alive vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L
XK2A ok dead vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ restores a sharp edge
XK2B ok dead vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ P = 2 N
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
