* lecor_bias: self-biased current reference with start-up and enable
.subckt lecor_bias vdd vss en ib_osc ib_cpl ib_buf ib_smp
* beta-multiplier core, 10 uA at tt, no trim
XM1 ng ng vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 unit, L = 1 um: moderate inversion at 10 uA, low mismatch
XM2 pg ng sr vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 units (K = 4): Vgs1 - Vgs2 = I R
XR1 sr vss vss sky130_fd_pr__res_high_po_0p35 l=8 $ ~8.3 k: I = 10 uA at tt (9.4-9.9 uA over the corners in scratch runs)
XM3 ng pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ PMOS mirror unit (10 uA), L = 1 um
XM4 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ PMOS diode, same unit
XCP pg vdd sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ ~70 fF on the mirror gate: keeps supply and output kicks off the 53 output units
* start-up
* su stays high while ng is low, so MS pulls pg down until current flows and MSN turns it off
XMSP su vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up (~1 uA): long L so its current is small when su is held low
XMSN su ng vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds su low once ng is up: many times the pull-up
XMS pg su vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ start-up kick: pulls the mirror gate down while ng is low
* enable
XIE1 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enb = NOT en
XIE2 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ P = 2 N
XPE pg en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ en = 0: mirror gate to vdd, every output off
XNE ng enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ en = 0: core NMOS gate to vss
XNS su enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ en = 0: start-up off
* outputs: units of XM4 at 0.25 V overdrive, saturated into a 1.34 V load
XO1 ib_osc pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=20 mult=20 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 20 units: 200 uA
XO2 ib_cpl pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=10 mult=10 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 10 units: 100 uA
XO3 ib_buf pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=20 mult=20 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 20 units: 200 uA
XO4 ib_smp pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 1 unit: 10 uA
.ends lecor_bias
