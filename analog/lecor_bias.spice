* lecor_bias: self-biased current reference (beta multiplier) with start-up and enable; its outputs are
* currents sourced from vdd by PMOS mirrors into each consumer's diode-connected NMOS:
*   ib_osc 200 uA (four tanks' ib_reg), ib_cpl 100 uA (four tanks' ib_cpl), ib_buf 200 uA (eight obufs),
*   ib_smp 10 uA (sampler).
* Core: M1 (1 unit) and M2 (4 units) with a res_high_po in M2's source, equal currents forced by the PMOS
* mirror M3/M4: I = 2 / (mu Cox (W/L)1 R^2) x (1 - 1/sqrt(4))^2, ~10 uA at tt. It scales as 1/(mu R^2)
* over the corners (no trim).
* Start-up: while ng (the NMOS gate) is low, su is pulled high by a weak long PMOS and MS pulls pg down,
* which turns the PMOS mirror on; once current flows ng rises and MSN pulls su low, so MS is off in operation.
* en = 0: pg is pulled to vdd (every mirror off), ng to vss, su to vss (no start-up).
* Mirrors: L = 1 um (over 2x min) for matching and output resistance.
* Junction areas: ad = as = 0.29 x w, pd = ps = 2 x (w + 0.29).
.subckt lecor_bias vdd vss en ib_osc ib_cpl ib_buf ib_smp
* ---- core
XM1 ng ng vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 unit, L = 1 um: moderate inversion at 10 uA, low mismatch
XM2 pg ng sr vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 units (K = 4): Vgs1 - Vgs2 = I R
XR1 sr vss vss sky130_fd_pr__res_high_po_0p35 l=8 $ ~8.3 k: I = 10 uA at tt (9.4-9.9 uA over the corners in scratch runs)
XM3 ng pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ PMOS mirror unit (10 uA), L = 1 um
XM4 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ PMOS diode, same unit
XCP pg vdd sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ ~70 fF on the mirror gate: keeps supply and output kicks off the 53 output units
* ---- start-up
XMSP su vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up (~1 uA): long L so its current is small when su is held low
XMSN su ng vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds su low once ng is up: many times the pull-up
XMS pg su vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ start-up kick: pulls the mirror gate down while ng is low
* ---- enable
XIE1 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enb = NOT en
XIE2 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ P = 2 N
XPE pg en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ en = 0: mirror gate to vdd, every output off
XNE ng enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ en = 0: core NMOS gate to vss
XNS su enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ en = 0: start-up off
* ---- outputs: units of XM4 (8/1, 10 uA each: ~0.25 V overdrive, so a 1.34 V load still leaves the mirror saturated)
XO1 ib_osc pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=20 mult=20 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 20 units: 200 uA
XO2 ib_cpl pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=10 mult=10 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 10 units: 100 uA
XO3 ib_buf pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=20 mult=20 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 20 units: 200 uA
XO4 ib_smp pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 1 unit: 10 uA
.ends lecor_bias
