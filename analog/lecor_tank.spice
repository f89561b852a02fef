* lecor_tank: one differential LC stage of the coupled ring, without its coil, bank and coupling network
.subckt lecor_tank vdd vss vddo vref vctrl tp tn cgp cgn ib_reg ib_cpl cpl_strong tail_en vb vbb
* vddo: the regulated rail of the coils' centre taps and of vb and vbb; vref: the filtered reference of the varactor
* taps; vdd only for the enable inverters

* cross pair
* The gates are AC-coupled and sit at vb, because a gate on the tank's dc would reach vddo + A. With a share a of
* the swing A at the gate, the gate top vb + aA and the worst Vgd vddo + A - vb + aA must both stay under 1.95 V.
XM1  tp gxp tail vss sky130_fd_pr__nfet_01v8_lvt w=26 l=0.15 ad=7.54 as=7.54 pd=52.58 ps=52.58 $ gm ~14 mS at 1 mA against the tank's 3.3 mS; W 20 started too late at ss_hot
XM2  tn gxn tail vss sky130_fd_pr__nfet_01v8_lvt w=26 l=0.15 ad=7.54 as=7.54 pd=52.58 ps=52.58 $ same, other side
XCx1 tn  gxp sky130_fd_pr__cap_mim_m3_1 w=10.4 l=10.4 $ ~225 fF against the gate's ~49 fF: a ~0.82: more of the gm the hot corners are short of; the worst Vgd, vddo - vb + A(1 + a), stays under 1.95 V on vddo
XCx2 tp  gxn sky130_fd_pr__cap_mim_m3_1 w=10.4 l=10.4 $ same, other side
XRg1 gxp vb vss sky130_fd_pr__res_high_po_0p35 l=31.2 $ 30 k: corner 42 MHz with Cx and the gate, 1 % of the tank's loss
XRg2 gxn vb vss sky130_fd_pr__res_high_po_0p35 l=31.2 $ same, other side

* coupling pair
* Each device's drain is the node opposite the phase its gate follows (cgp drives the device on tn).
XM3  tn cgp ctail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ switches its tail on the ~0.2 V the high-pass passes; ~13 fF of Cgs keeps Cc small
XM4  tp cgn ctail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same, other side

* tails
XM5  tail ib_reg vss vss sky130_fd_pr__nfet_01v8 w=176 l=0.3 ad=51.04 as=51.04 pd=352.58 ps=352.58 $ regeneration 2.2 mA = 44 x 50 uA: cold corners are current-limited; L 0.3 for ro and flicker, Vdsat ~0.2 V hot
XM6  ctail ib_cpl vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.3 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ coupling, normal 0.5 mA = 20 x 25 uA
XM7  ctail ngs vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.3 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ coupling, strong +0.5 mA: keeps band 0's swing within the oxide limit (+1.0 mA: 2.05 V)

* mirror diodes
* The parent ties the four stages' diodes together.
XM8  ib_reg ib_reg vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 50 uA in; W 4 with M5's 176: the tail's Vdsat 0.26 -> 0.19 V hot
XM9  ib_cpl ib_cpl vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 25 uA in

* tail switching
* The tails' gates sit on the mirror diodes themselves, four stages on one node: a series switch gated at vdd
* between diode and gate (an nfet, 2/0.15) carried no dc, but the tail's 2f ripple on the gate (17 mV pp through
* Cgd) rectified in it, a ~0.1 mV offset set by its vdd-driven overdrive: 0.69 / -0.64 / 1.84 MHz/V at tt /
* ss_hot / ff_cold. Off, the pull-downs sink the references (the diodes took them anyway) and hold the gates low.
XM11 ib_reg enb     vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sinks this stage's 50 uA at ~10 mV: the tail off; gate at 0 when on, so vdd does not reach it
XM13 ib_cpl enb     vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 25 uA at ~10 mV
* strong leg, on with tail_en and cpl_strong only
XM14 ib_cpl tail_en  nss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM15 nss    cpl_strong ngs vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM16 ngs    enb     vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM17 ngs    csb     vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pull-down inverters
XM18 enb tail_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum: they drive only gates
XM19 enb tail_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM20 csb cpl_strong vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM21 csb cpl_strong vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bias ladders
* Ratios of lengths of one resistor type track over the corners, with ~0.9 k of head in each (R ~ 0.92 k + 0.93 k/um).
* vb and vbb from vddo: they follow the tank's dc, as the cross pair's and the bank switches' bias must
XRl1 vddo vb  vss sky130_fd_pr__res_high_po_0p35 l=14.75 $ 61 k in all, 24 uA at 1.46 V
XRl2 vb   vbb vss sky130_fd_pr__res_high_po_0p35 l=21.97 $ vb 0.76 vddo: the pair's Vgs is ~0.75 V, so the tail keeps ~0.3 V hot; at 0.65 it had 0.18 V and 1.6 mA; the array's vb_cpl
XRl3 vbb  vss vss sky130_fd_pr__res_high_po_0p35 l=25.90 $ vbb 0.41 vddo (0.6 V), the off-state bias of the array's bank switches
* the varactor taps from the filtered reference: never from a rail, whose ripple the taps' -40 MHz/V would turn
* into pushing; vk3 is vref itself
XRl4 vref vk2 vss sky130_fd_pr__res_high_po_0p35 l=12.34 $ 52 k in all, 25 uA at 1.30 V (the four tanks ~0.1 mA of vref_f)
XRl5 vk2  vk1 vss sky130_fd_pr__res_high_po_0p35 l=13.74 $ vk2 0.76 vref
XRl6 vk1  vss vss sky130_fd_pr__res_high_po_0p35 l=26.90 $ vk1 0.50 vref
* The p and n currents into a tap cancel, and the decoupling holds the residue.
XCd0 vb  vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ ~0.48 pF: vb carries the Rb ends of the coupling network
XCd1 vbb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ ~0.2 pF each
XCd2 vk1 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCd3 vk2 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCd4 vref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCd5 vddo vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ ~0.4 pF at the coil's centre tap: the tail's 2f current closes here, not through the rail's wire

* varactors
* The well is on vctrl and source and drain on vss, so the p+ at 0 V keeps the surface out of inversion and C rises
* monotonically with vctrl. Three slices on staggered taps sum their C-V steps, each smeared by the swing, into
* 64-91 MHz/V over the window centre +-0.28 V at the three corners, -40 and 125 C (the lock band's ramp).
XCa1p tp  gv1p sky130_fd_pr__cap_mim_m3_1 w=15.1 l=15.1 $ ~470 fF, 5.5 Cmax
XMv1p vss gv1p vss vctrl sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ Cmax ~85 fF: Kvco at the low end when hot; L 0.5 for Q and a sharp step
XRv1p gv1p vk1 vss sky130_fd_pr__res_high_po_0p35 l=31.2 $ 30 k: corner 10-20 MHz, 0.03 mS load
XCa2p tp  gv2p sky130_fd_pr__cap_mim_m3_1 w=10.62 l=10.62 $ ~230 fF, 5.5 Cmax
XMv2p vss gv2p vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ Cmax ~43 fF: fills the dip between the other two
XRv2p gv2p vk2 vss sky130_fd_pr__res_high_po_0p35 l=31.2
XCa3p tp  gv3p sky130_fd_pr__cap_mim_m3_1 w=8.0 l=8.0 $ ~135 fF, 1.4 Cmax: less of the swing, so that its tap, vref (1.30 V), stays under the oxide limit (150 fF: Vgs 1.89 V at ff_cold, 125 C); 120 fF cut the hot overlap to 25 %
XMv3p vss gv3p vss vctrl sky130_fd_pr__pfet_01v8 w=23 l=0.5 ad=6.67 as=6.67 pd=46.58 ps=46.58 $ Cmax ~98 fF: Kvco at the window's high end when cold
XRv3p gv3p vref vss sky130_fd_pr__res_high_po_0p35 l=31.2
XCa1n tn  gv1n sky130_fd_pr__cap_mim_m3_1 w=15.1 l=15.1 $ n side as p side
XMv1n vss gv1n vss vctrl sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRv1n gv1n vk1 vss sky130_fd_pr__res_high_po_0p35 l=31.2
XCa2n tn  gv2n sky130_fd_pr__cap_mim_m3_1 w=10.62 l=10.62
XMv2n vss gv2n vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRv2n gv2n vk2 vss sky130_fd_pr__res_high_po_0p35 l=31.2
XCa3n tn  gv3n sky130_fd_pr__cap_mim_m3_1 w=8.0 l=8.0
XMv3n vss gv3n vss vctrl sky130_fd_pr__pfet_01v8 w=23 l=0.5 ad=6.67 as=6.67 pd=46.58 ps=46.58
XRv3n gv3n vref vss sky130_fd_pr__res_high_po_0p35 l=31.2

* fixed capacitance
XCfp tp vss sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6 $ ~1.04 pF: sets the band centre with 1.5 nH; 20 fF less for the array's extraction
XCfn tn vss sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6 $ same, other side
.ends lecor_tank
