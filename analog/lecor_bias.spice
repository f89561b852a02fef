* lecor_bias: self-biased current reference with start-up and enable; core and outputs cascoded against vdd
.subckt lecor_bias vdd vss en ib_osc ib_cpl ib_buf ib_smp
* Every node that spans the supply sits on a cascode, so no main device's drain follows vdd: the PMOS mains hold
* Vsd = Vsg(main) - Vsg(cascode) - I*RP, the core's K device sits under an NMOS cascode. 0.3-0.6 %/V of vdd at
* every output with room (op of the cell alone, -40..125 C, all corners), against 19-24 %/V uncascoded.

* beta-multiplier core, 40 uA a side at tt, no trim: four of the old 10 uA core in parallel (same densities, so the
* same spread), for 4x the gm against the ~20 pF of mirror gates: settles in 0.1-0.5 us, where 10 uA took 0.8-1 us
XM1  ng ng vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 units of 10 uA, L = 1 um: moderate inversion, low mismatch
XM2  n2 ng sr  vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=16 mult=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 16 units (K = 4): Vgs1 - Vgs2 = I R
XR1a sr vss vss sky130_fd_pr__res_high_po_0p35 l=7.95 $ four of ~8.3 k in parallel (the old resistor's make-up, so its spread): outputs 200 / 100 / 200 / 10 uA at tt
XR1b sr vss vss sky130_fd_pr__res_high_po_0p35 l=7.95
XR1c sr vss vss sky130_fd_pr__res_high_po_0p35 l=7.95
XR1d sr vss vss sky130_fd_pr__res_high_po_0p35 l=7.95
XM2C pg t  n2  vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 m=64 mult=64 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ K device's cascode: lvt and wide (weak inversion), so that 0.29 V is left to M2 under a gate only I*RN above ng; pg is 0.45 V at ss, 1.71 V, -40 C
XRNa t  ng vss sky130_fd_pr__res_high_po_0p35 l=12 $ four of ~12 k: the cascode's gate 0.12 V (tracking R1) above ng; M2 at Vds 0.24-0.36 V, out of the knee (0.8/V of gds/Id there)
XRNb t  ng vss sky130_fd_pr__res_high_po_0p35 l=12
XRNc t  ng vss sky130_fd_pr__res_high_po_0p35 l=12
XRNd t  ng vss sky130_fd_pr__res_high_po_0p35 l=12
* PMOS mirror: main unit 10 uA, lvt cascode gated I*RP above the mains' gate; the core's sides are 4 units each
XM3  p3 pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 m=4 mult=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ main unit: W 16 (was 8) for Vdsat 0.13 V, L = 1 um as before; a regular device sets the ratios and the noise
XM3C t  pc p3 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 m=4 mult=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ cascode unit: lvt, so that its Vsg sits 0.4-0.6 V under the main's and the pair fits 1.71 V; no part in the ratio or the noise
XM4  p4 pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 m=4 mult=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ diode-side main, same unit
XM4C pc pc p4 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 m=4 mult=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ diode-side cascode; its drain is the cascodes' gate pc
XRPa pc pg vss sky130_fd_pr__res_high_po_0p35 l=15 $ four of ~15 k: pc = pg + 0.15 V, the mains' Vsd 0.23-0.35 V over the corners (0.5 V at ff hot without it: the lvt Vt falls faster than the main's)
XRPb pc pg vss sky130_fd_pr__res_high_po_0p35 l=15
XRPc pc pg vss sky130_fd_pr__res_high_po_0p35 l=15
XRPd pc pg vss sky130_fd_pr__res_high_po_0p35 l=15
XCP  pg vdd sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ ~70 fF on the mains' gate: keeps supply and output kicks off the output units
XCPC pc vdd sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ ~70 fF on the cascodes' gate: pc follows vdd with pg
* start-up
* su stays high while ng is low, so MS pulls pg (and pc through RP) down until current flows and MSN turns it off
XMSP su vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up (~1 uA): long L so its current is small when su is held low
XMSN su ng vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds su low once ng is up: many times the pull-up
XMS  pg su vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ start-up kick: pulls the mirror gate down while ng is low
* enable
XIE1 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enb = NOT en
XIE2 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ P = 2 N
XPE  pg en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ en = 0: mirror gate to vdd (pc follows through RP), every output off
XNE  ng enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ en = 0: core NMOS gate to vss (t follows through RN)
XNS  su enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ en = 0: start-up off
* outputs: units of M4 under units of M4C, the mains at M4's Vsd, so the ratios are exact
XO1  o1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 m=20 mult=20 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 20 units: 200 uA
XO1C ib_osc pc o1 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 m=20 mult=20 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ saturated up to pg + |Vt,lvt|: 1.1-1.3 V against the tank diodes' 0.8 V
XO2  o2 pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 m=10 mult=10 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 units: 100 uA
XO2C ib_cpl pc o2 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 m=10 mult=10 ad=9.28 as=9.28 pd=64.58 ps=64.58
XO3  o3 pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 m=20 mult=20 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 20 units: 200 uA
XO3C ib_buf pc o3 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 m=20 mult=20 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ lecor_obin's bias node sits at 1.15-1.43 V: at 1.71 V and 125 C the pair has 0.28-0.34 V and leaves the knee only with that node lower
XO4  o4 pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1 unit: 10 uA
XO4C ib_smp pc o4 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
.ends lecor_bias
