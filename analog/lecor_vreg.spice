* lecor_vreg: regulator with its own reference, a regulated rail vout and a filtered reference output vref_f
* vout: PMOS pass device, error amplifier on vdd, gate held by the amplifier's output resistance (the dominant pole).
* the reference core runs from vout, so it sees vout's ripple, not vdd's
* vref_f: a native NMOS follower from vout, its gate held by a second amplifier from a filtered copy of the reference.
* parameters (the parent's load class): mp pass fingers of 10 um, mcs output capacitor fingers of ~1.8 pF

* error amplifier: a five-transistor ota with its pair cascoded, out rises with inp; tail mt x 10 uA, loads ml x 4 um
* of length ll, inputs and cascodes mi x 16 um; nc the cascodes' gate
.subckt lecor_vreg_ota inp inn out nb nbx vdd vss nc mt=2 mx=1 ml=1 ll=0.5 mi=1
XM1 a1 inp t vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 m={mi} mult={mi} ad=4.64 as=4.64 pd=32.58 ps=32.58 $ low-Vt, wide: weak inversion, gm/I high; input at 0.73 V leaves the tail 0.3 V
XM2 o1 inn t vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 m={mi} mult={mi} ad=4.64 as=4.64 pd=32.58 ps=32.58
XM1C a nc a1 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 m={mi} mult={mi} ad=4.64 as=4.64 pd=32.58 ps=32.58 $ cascodes: the pair's drains stay still while a and out follow the supply, so the pair's gds puts no supply current into the mirror or the output
XM2C out nc o1 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 m={mi} mult={mi} ad=4.64 as=4.64 pd=32.58 ps=32.58
XM3 a a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l={ll} m={ml} mult={ml} ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low-Vt load: a sits ~0.55 V under the supply, so the pair stays saturated
XM4 out a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l={ll} m={ml} mult={ml} ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the output follows the supply, as the pass gate must
XM5 t nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m={mt} mult={mt} ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copies of the core's diode
XM6 t nbx vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m={mx} mult={mx} ad=0.58 as=0.58 pd=4.58 ps=4.58 $ start-up tail, off (nbx at vss) once running
.ends lecor_vreg_ota

.subckt lecor_vreg vdd vss en vout vref_f mp=200 mcs=30
* enable
XIE1 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enb = NOT en
XIE2 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* reference core: beta multiplier on vout, delta-Vgs of M1 and M2 across R1, 10 uA
XM1 ng ng vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 unit, L = 1 um for matching
XM2 pg ng sr vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ K = 4
XR1 sr vss vss sky130_fd_pr__res_high_po_0p35 l=8 $ ~8.3 k: 10 uA, PTAT
XM3 ng pg vout vout sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ low-Vt mirror: the core fits under 1.45 V
XM4 pg pg vout vout sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XCP pg vout sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ ~70 fF: holds the mirror's Vsg against vout's ripple
* start-up: while ng is low, su is high and MS pulls the pass gate down, so vout rises and the core starts;
* the kick is a limited current; once the ota runs, vout follows vr as it rises (XCr)
XMSP su enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up (~1 uA), off with en = 0
XMSN su ng vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds su low once the core runs
XMS g1 su sk vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ kick on the pass gate
XRk sk vss vss sky130_fd_pr__res_high_po_0p35 l=20 $ ~20 k: vout passes 1 V ~0.11 us after en at ss_hot, full load (0.19 us with 80 k); vr's slow rise, not this resistor, holds vout's overshoot (an nmos alone at 1/0.5 left vout 13-27 % high)
XMKP g1 vout kq g1 sky130_fd_pr__pfet_01v8_lvt w=0.7 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ fast kick while vout < g1 - |Vth|: brings the gate down to the pass threshold quickly, off as vout rises; low-Vt, so at ss -40 C it reaches the pass threshold (g1 ~0.67 V), where a standard one stopped near 1 V; narrow, so at 125 C it does not overdrive the pass (w=2: vout 11 % over at tt; w=1: 7 % at ss_hot)
XMKN kq su vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS2 pg su vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak kick on the core's mirror: a strong one overshoots vr, and vout with it
* off: every gate to its rail, so nothing conducts
XPE pg en vout vout sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNE ng enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS su enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference output: vr = Vgs(M6) + I R2, 0.73 V
XM5 vr pg vout vout sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 10 uA
XR2 vr vd vss sky130_fd_pr__res_high_po_0p35 l=10 $ ~10 k: I R2 rises ~0.4 mV/K, as Vgs(M6) falls
XM6 vd vd vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ W/L 20: weak inversion, Vgs ~0.62 V falling ~0.4 mV/K
XCr vr vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ ~0.4 pF: vr rises no faster than vout can follow (a soft start) and the core's start-up spike reaches it filtered; with a 40 k kick, 0.2 pF let vr peak 3 % high and vout 6.5 % at ff_cold
* a copy for the filter, so that charging it does not pull vr
XM5b vrb pg vout vout sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XR2b vrb vdb vss sky130_fd_pr__res_high_po_0p35 l=10
XM6b vdb vdb vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* main loop: vout = vr (1 + Rt / Rb), 1.45-1.46 V
XA1 fb vr g1 ng vss vdd vss vc lecor_vreg_ota mt=8 ml=8 ll=1 $ 80 uA: gm for ~30-60 MHz of crossing at full load; 32 um / 1 um loads: at 125 C (ff) g1 sits 0.22-0.36 V under vdd at no and light load, where 4 um and 16 um loads of 0.5 um neared triode (loop gain 28 dB at dc, vout PSRR 24-28 dB at light load)
* cascode bias: vc = Vgs(lvt) + I Rc, 1.10-1.24 V at tt, ss_hot and ff_cold (op): the pair keeps ~0.3 V, the pass gate room down to ~0.6 V
XMC vc pg vout vout sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 10 uA from the core
XMCD vc vc vcs vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ the cascodes' own device at a quarter of their current: vc tracks their Vgs
XRC vcs vss vss sky130_fd_pr__res_high_po_0p35 l=45 $ ~45 k: the pair's drains at 0.45-0.6 V, ~0.3 V over the tail
XCvc vc vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ ~0.2 pF: vc still
* feed-forward: the pass gate must move by (1 + gds/gm) times vdd for the pass current to hold (about 1.15 at 1 MHz);
* the amplifier's loop supplies the extra 0.15 only as far as its gain reaches, so a copy of vdd's ripple, about 3 times,
* reaches the gate through Cff: Mf's gate is held still at 1 MHz (1 M with 4 pF to vss), its source is vdd, so its
* drain current carries gm vdd into Rff: node ffa moves k = gm Rff times vdd; Cff (k - 1.15) gives the charge
XMFN fd ng vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA, a copy of the core's diode
XMFD fd fd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ diode: Mf's dc current
XRFG fd fg vss sky130_fd_pr__res_high_po_0p35 l=960 $ ~1 M
XCFG fg vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=5 mult=5 $ ~4 pF: fg still above ~40 kHz
XMF ffa fg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA, weak inversion: gm/I ~ 1/(n VT)
XRFF ffa vss vss sky130_fd_pr__res_high_po_0p35 l=20 $ ~20 k: k = gm Rff = 2.9 at tt, ss_hot and ff_cold alike (the current is the core's, so gm Rff holds); ffa 0.2-0.3 V
XCFF ffa g1 sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ ~0.4 pF: (k - 1.15) Cff ~ 0.7 pF of charge a volt, the pass gate's need (best at 13 um at tt and ss_hot, 15 um at ff_cold)
XMP vout g1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 m={mp} mult={mp} ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2 mm: 14 mA at 0.25 V drop at ss_hot, still saturated
XMoff g1 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ en = 0: pass gate to vdd
XCg1 g1 vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=2 mult=2 $ ~1.6 pF to vdd, with the pass Cgs: the dominant pole, and the gate follows vdd
XRt vout fb vss sky130_fd_pr__res_high_po_0p35 l=68 $ ~68 k
XRb fb vss vss sky130_fd_pr__res_high_po_0p35 l=68 $ ~68 k: ~11 uA
XCt vout fb sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ ~35 fF across Rt: cancels fb's pole (34 k with xa1's input); +13-18 deg at light load, 44.8 -> 58 deg at ss_hot -40 C
XCo vout vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ ~1.8 pF: more moves the light-load output pole into the crossing
XCs vout cs sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m={mcs} mult={mcs} $ ~54 pF with Rs: a zero near the no-load crossing
XRs cs vss vss sky130_fd_pr__res_high_po_0p35 l=0.3 $ ~0.4 k

* filtered reference loop: vref_f = vrf (1 + Rt2 / Rb2), 1.30 V
XRf vrb vrf vss sky130_fd_pr__res_high_po_0p35 l=960 $ ~1 M
XCf vrf vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ ~0.4 pF: the same ~400 kHz as 0.5 M / 0.8 pF, half the charge for the copy to deliver at start
XA2 vrf ff g2 ng nbx vout vss vc lecor_vreg_ota mt=2 mx=32 ml=4 mi=2 $ 20 uA, on vout: its output follows vout, not vdd; ~80 uA more at start (32 fingers on XMBD's four), for g2's slew; 16 um loads: with 4 um the boosted ota stood ~28 mV off its loop's aim; 32 um inputs: ~20 mV more room for the tail at ss -40 C
* start-up window: x charges from a copy of the core's current once the core runs, reset by en = 0
XMX x pg vout vout sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ~0.6 uA
XCx x vss sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ ~0.16 pF with the gates: x passes ~0.6 V (boost off) ~0.17 us and ~0.85 V (bypass open) ~0.25 us after the core starts
XNX x enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIP1 xb x vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ ratioed, threshold high: the bypass opens after the tail boost has faded
XIN1 xb x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long: little current while x passes slowly
XIP2 xs xb vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIN2 xs xb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMBY vrb xs vrf vrf sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ filter bypass while xs is low: vrf follows vrb at start; small, for little charge at turn-off
XMBN vrb xb vrf vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ its nmos half: the pmos alone (Vsg 0.73 V) held vrf too loosely while the boost faded; off first, its charge of the other sign
XMBC bc pg vout vout sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 10 uA for the boost's diode
XMBS nbx x bc vout sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gated by x itself: no boost current once x nears vout
XMBD nbx nbx vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four fingers at 2.5 uA: the boost tail is mx x 2.5 uA in weak inversion, so it holds its current at the 60-70 mV its node sees at ss -40 C (10 uA fingers gave 45 of 100 uA there)
XMBO nbx x vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ boost off near x = 0.6 V, before the bypass opens: the tail's step then lands on vrb, not on the filter
XCg2 g2 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=3 mult=3 $ ~2.4 pF to vss: the dominant pole, and the follower's gate stays still; 3.2 pF slewed g2 ~30 ns slower at start (ss -40 C)
XMN2 vout g2 vref_f vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.5 m=40 mult=40 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ native, 800 um: Vgs ~0 at 0.12 mA with the body at vss, so the gate sits below vout; wide for gm/gds
XMoff2 g2 enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ en = 0: follower off
XRt2 vref_f ff vss sky130_fd_pr__res_high_po_0p35 l=27.7 $ ~28 k: 1.30 V with A2's own offset
XRb2 ff vss vss sky130_fd_pr__res_high_po_0p35 l=35 $ ~35 k: ~20 uA, the follower's least current
XCo2 vref_f vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11 mult=11 $ ~20 pF
.ends lecor_vreg
