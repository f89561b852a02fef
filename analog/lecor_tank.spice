* lecor_tank: one differential LC stage of the coupled ring, without its coil (lecor_coil) and without its bank
* and coupling network (lecor_array).
*   vdd vss      supply (the coil's centre tap sits on vdd outside this cell)
*   vctrl        tuning voltage: the varactors' wells (bodies) sit on it, so their capacitance loads the filter
*   tp tn        tank nodes (DC at vdd, about +-0.4 V a side at normal coupling)
*   cgp cgn      coupling-pair gates, driven from the next stage through the array's Cc and Rb; cgp is in phase
*                with tp in the forward mode and drives the coupling device whose drain is tn (as tp drives the
*                cross-pair device on tn), cgn the one on tp
*   ib_reg       50 uA flowing in: regeneration tail reference (x40 = 2 mA)
*   ib_cpl       25 uA flowing in: coupling tail reference (x20 = 0.5 mA; x60 = 1.5 mA with cpl_strong=1)
*   cpl_strong   1: strong coupling leg on;  tail_en 0: both tails off (logic levels 0 / vdd)
*   vb           output: the stage's gate bias, 0.69 vdd (1.24 V at 1.8 V), used as vb_cpl by the array
*   vbb          output: 0.33 vdd (0.59 V), the off-state bias of the array's bank switches
*
* Oxide stress (DR-7). With the centre tap at vdd a DC-coupled NMOS cross pair puts a gate at vdd + A, so
* Vgb = 1.89 + 0.6 > 1.95 V at ff_cold with strong coupling. The cross-pair gates are therefore AC-coupled through
* MIM and biased through res_high_po at vb. vb is set so that both limits hold with the same margin: the gate top
* is vb + a*A (Vgb, Vgs) and the worst Vgd is vdd + A - vb + a*A (gate bottom against drain top). Their sum,
* vdd + A(1 + 2a), must stay under 3.9 V: at ff_cold with strong coupling in band 0, A ~ 0.7 V a side, so the
* coupling ratio a is held to ~0.7 (Cx ~2.3x the pair's gate load) and vb ~ (vdd + A)/2 = 0.69 vdd, which leaves
* ~0.15 V on each limit (osc bench, ff_cold, strong coupling, band 0: Vgb 1.82 V at most).
*
* Varactors (DR-2, DR-3, DR-7): pfet_01v8 with the well on vctrl and source/drain on vss. With p+ source/drain at
* 0 V no inversion layer can form for any gate voltage above 0, so C(Vg - vctrl) runs monotonically from
* accumulation (Cox) through depletion, and the frequency rises with vctrl. The gates are AC-coupled to the tank
* through MIM (>= 5x Cvar,max) and biased through res_high_po from a ladder at 0.62, 0.475 and 0.33 vdd: three
* slices on staggered bias, so that the sum of their C-V steps (each smeared by the swing) stays near linear over
* the vctrl window 0.35 V .. vdd - 0.35 V. The top tap is held to 0.62 vdd because the gate top, tap + 0.85 A,
* is the varactor's Vgs against its source/drain at 0 V (1.80 V measured at ff_cold, strong coupling, band 0).
.subckt lecor_tank vdd vss vctrl tp tn cgp cgn ib_reg ib_cpl cpl_strong tail_en vb vbb

* ---- cross pair: nfet_01v8_lvt, W 20 / L 0.15 (min L for speed: fT >> 3.2 GHz). At 1 mA a side gm ~ 12 mS,
*      against the 3.3 mS a side that the tank (Rp ~300 ohm) and its loads need: start-up margin > 3 even at
*      ss_hot. Gates take the opposite tank node through Cx and sit at vb through Rg.
XM1  tp gxp tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2  tn gxn tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
* Cx 6.5 x 6.5 um MIM ~ 89 fF against the gate's ~38 fF (Cgs and the Miller-doubled Cgd): ~70 % of the tank
*      swing reaches the gate (the oxide limit above), still a loop gain of ~2.5 at start-up
XCx1 tn  gxp sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
XCx2 tp  gxn sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
* Rg 30 kohm (res_high_po 0.35 x 31.2 um): corner with Cx+Cg 42 MHz, far below 3.2 GHz; loads the tank by
*      0.03 mS a side (1 % of the tank's loss)
XRg1 gxp vb vss sky130_fd_pr__res_high_po_0p35 l=31.2
XRg2 gxn vb vss sky130_fd_pr__res_high_po_0p35 l=31.2

* ---- coupling pair: nfet_01v8_lvt W 8 / L 0.15: switches 0.5 mA with the ~0.2 V gate swing that the 45-degree
*      high-pass passes at its corner; small Cgs (~13 fF) keeps the array's Cc small and its load on the next
*      stage light. Drains on the opposite node of the phase its gate follows (cgp -> drain tn).
XM3  tn cgp ctail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4  tp cgn ctail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ---- tails: nfet_01v8 at L 0.3 (2x min) for output resistance and low flicker; W/L ratios against the diodes
* regeneration 2 mA = 40 x 50 uA: W 80 (Vdsat ~0.15 V, leaves headroom at the ~0.5 V tail node)
XM5  tail ngr vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.3 ad=23.2 as=23.2 pd=160.58 ps=160.58
* coupling, normal leg 0.5 mA = 20 x 25 uA
XM6  ctail ngc vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.3 ad=11.6 as=11.6 pd=80.58 ps=80.58
* coupling, strong leg +1.0 mA = 40 x 25 uA (switched by its gate: no switch in the RF current path)
XM7  ctail ngs vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.3 ad=23.2 as=23.2 pd=160.58 ps=160.58

* ---- mirror diodes (L 0.3 as the tails); the parent ties the four stages' diodes together
XM8  ib_reg ib_reg vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM9  ib_cpl ib_cpl vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- tail switching: pass devices from the diodes to the tail gates, pull-downs when off
* pass W 2: a few kohm against the tail gates' ~0.3 pF, settles in ~1 ns; pull-downs W 1 hold the gates at 0
XM10 ib_reg tail_en ngr vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM11 ngr    enb     vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM12 ib_cpl tail_en ngc vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM13 ngc    enb     vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* strong leg: on only with tail_en AND cpl_strong (two pass devices in series, two pull-downs in parallel)
XM14 ngc    tail_en  nss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM15 nss    cpl_strong ngs vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM16 ngs    enb     vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM17 ngs    csb     vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* inverters for the pull-downs (minimum size: they drive only gates)
XM18 enb tail_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM19 enb tail_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM20 csb cpl_strong vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM21 csb cpl_strong vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- bias ladder: res_high_po 0.35 wide, 40 kohm in all (45 uA at 1.8 V); taps at 0.69 vdd (vb), 0.62, 0.475
*      and 0.33 vdd (the varactor slices, 0.26 V apart; the lowest, vbb, is also exported). Ratios of lengths of one resistor type track
*      over corners (each resistor's ~0.9 kohm of head counted: R ~ 0.92 k + 0.93 k/um).
XRl1 vdd vb  vss sky130_fd_pr__res_high_po_0p35 l=12.33
XRl2 vb  vk3 vss sky130_fd_pr__res_high_po_0p35 l=2.02
XRl3 vk3 vk2 vss sky130_fd_pr__res_high_po_0p35 l=5.24
XRl4 vk2 vbb vss sky130_fd_pr__res_high_po_0p35 l=5.24
XRl5 vbb vss vss sky130_fd_pr__res_high_po_0p35 l=13.19
* decoupling of the taps: vb carries the Rb ends of the coupling network (MIM 15 x 15 ~ 0.48 pF), the
* varactor taps 10 x 10 ~ 0.2 pF each; the p and n currents into a tap cancel, these hold the residue
XCd0 vb  vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCd1 vbb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCd2 vk2 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCd3 vk3 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ---- varactors: three slices a side, pfet_01v8 L 0.5 (L 0.5 keeps the channel resistance low for Q while the
*      C step stays sharp), graded W 6 / 11 / 16 um from the lowest tap to the highest (Cmax ~ 26 / 47 / 68 fF).
*      Each slice's C-V step, smeared by the swing, adds most slope ~0.25 V below its tap; equal slices (W 11)
*      put the slope peak (80 MHz/V) at ~0.7 V and left 45 MHz/V at 1.1 V, since the top tap cannot rise (oxide,
*      above). Grading moves weight to the top slice so Kvco stays ~65-80 MHz/V from ~0.6 to ~1.15 V, where
*      the band search puts the lock point.
*      Ca 12 x 12 um MIM ~ 300 fF (>= 6x the two lower slices' Cmax), 13.5 x 13.5 ~ 370 fF for the top slice
*      (>= 5x). Rv 30 kohm to the tap: corner with Ca ~ 18 MHz; 0.03 mS load a slice.
XCa1p tp  gv1p sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XMv1p vss gv1p vss vctrl sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRv1p gv1p vbb vss sky130_fd_pr__res_high_po_0p35 l=31.2
XCa2p tp  gv2p sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XMv2p vss gv2p vss vctrl sky130_fd_pr__pfet_01v8 w=11 l=0.5 ad=3.19 as=3.19 pd=22.58 ps=22.58
XRv2p gv2p vk2 vss sky130_fd_pr__res_high_po_0p35 l=31.2
XCa3p tp  gv3p sky130_fd_pr__cap_mim_m3_1 w=13.5 l=13.5
XMv3p vss gv3p vss vctrl sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRv3p gv3p vk3 vss sky130_fd_pr__res_high_po_0p35 l=31.2
XCa1n tn  gv1n sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XMv1n vss gv1n vss vctrl sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRv1n gv1n vbb vss sky130_fd_pr__res_high_po_0p35 l=31.2
XCa2n tn  gv2n sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XMv2n vss gv2n vss vctrl sky130_fd_pr__pfet_01v8 w=11 l=0.5 ad=3.19 as=3.19 pd=22.58 ps=22.58
XRv2n gv2n vk2 vss sky130_fd_pr__res_high_po_0p35 l=31.2
XCa3n tn  gv3n sky130_fd_pr__cap_mim_m3_1 w=13.5 l=13.5
XMv3n vss gv3n vss vctrl sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRv3n gv3n vk3 vss sky130_fd_pr__res_high_po_0p35 l=31.2

* ---- fixed tank capacitance a side (~1.14 pF): sets the band centre with L 1.5 nH (total ~1.65 pF a node at
*      3.2 GHz)
XCfp tp vss sky130_fd_pr__cap_mim_m3_1 w=23.7 l=23.7
XCfn tn vss sky130_fd_pr__cap_mim_m3_1 w=23.7 l=23.7
.ends lecor_tank
