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
* through MIM and biased through res_high_po from a ladder at 0.36, 0.55 and 0.725 vdd: three slices on staggered
* bias, so that the sum of their C-V steps (each smeared by the swing) stays near flat over the vctrl window
* 0.35 V .. vdd - 0.35 V. Each step moves ~0.3 V down from -40 to 125 C and the band search puts the lock point
* anywhere within ~0.27 V of the window centre, so the sum must hold Kvco over ~0.85 V: the taps span 0.365 vdd
* (taps at 0.33 .. 0.62 vdd left 30-50 MHz/V near 1.2 V at 125 C). A gate's top is its tap plus a A, with a the
* coupling ratio Ca / (Ca + Cvar) and A the tank's swing (~0.6 V a side at ff_cold, strong coupling, band 0); at
* the window's top the slices are depleted and a is highest: ~0.96 with Ca ~ 5.5 Cmax, ~0.86 with Ca ~ 1.5 Cmax.
* The top slice takes the smaller Ca so that its tap can sit at 0.725 vdd: 1.37 + 0.55 = 1.92 V at ff_cold (osc
* bench, strong coupling, band 0: 1.915 V; 1.935 V with the tap at 0.75 vdd), under the 1.95 V the oxide allows.
.subckt lecor_tank vdd vss vctrl tp tn cgp cgn ib_reg ib_cpl cpl_strong tail_en vb vbb

* ---- cross pair: nfet_01v8_lvt, W 26 / L 0.15 (min L for speed: fT >> 3.2 GHz). At 1 mA a side gm ~ 14 mS,
*      against the 3.3 mS a side that the tank (Rp ~300 ohm) and its loads need. W 20 left too little margin in
*      the widened range at ss_hot: the band switches' channels, lifted by the supply's rise, stay lossy for
*      ~60 ns, and the ring started only after ~140 ns (start-up deck, ss_hot, band 8); W 26 starts it at 81 ns.
*      Gates take the opposite tank node through Cx and sit at vb through Rg.
XM1  tp gxp tail vss sky130_fd_pr__nfet_01v8_lvt w=26 l=0.15 ad=7.54 as=7.54 pd=52.58 ps=52.58
XM2  tn gxn tail vss sky130_fd_pr__nfet_01v8_lvt w=26 l=0.15 ad=7.54 as=7.54 pd=52.58 ps=52.58
* Cx 7.4 x 7.4 um MIM ~ 115 fF against the gate's ~49 fF (Cgs and the Miller-doubled Cgd): ~70 % of the tank
*      swing reaches the gate (the oxide limit above), still a loop gain of ~2.5 at start-up
XCx1 tn  gxp sky130_fd_pr__cap_mim_m3_1 w=7.4 l=7.4
XCx2 tp  gxn sky130_fd_pr__cap_mim_m3_1 w=7.4 l=7.4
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

* ---- bias ladder: res_high_po 0.35 wide, 75 kohm in all (24 uA at 1.8 V); taps at 0.725 vdd (top varactor
*      slice), 0.69 vdd (vb), 0.55 and 0.36 vdd (the other slices) and 0.33 vdd (vbb, the array's off-state bias).
*      Ratios of lengths of one resistor type track over corners (each resistor's ~0.9 kohm of head counted:
*      R ~ 0.92 k + 0.93 k/um).
XRl1 vdd vk3 vss sky130_fd_pr__res_high_po_0p35 l=21.19
XRl2 vk3 vb  vss sky130_fd_pr__res_high_po_0p35 l=1.83
XRl3 vb  vk2 vss sky130_fd_pr__res_high_po_0p35 l=10.30
XRl4 vk2 vk1 vss sky130_fd_pr__res_high_po_0p35 l=14.33
XRl5 vk1 vbb vss sky130_fd_pr__res_high_po_0p35 l=1.43
XRl6 vbb vss vss sky130_fd_pr__res_high_po_0p35 l=25.62
* decoupling of the taps: vb carries the Rb ends of the coupling network (MIM 15 x 15 ~ 0.48 pF), vbb the banks'
* off-state bias and the varactor taps 10 x 10 ~ 0.2 pF each; the p and n currents into a tap cancel, these hold
* the residue
XCd0 vb  vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XCd1 vbb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCd2 vk1 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCd3 vk2 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCd4 vk3 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ---- varactors: three slices a side, pfet_01v8 L 0.5 (L 0.5 keeps the channel resistance low for Q while the
*      C step stays sharp), W 20 / 10 / 23 um from the lowest tap to the highest (Cmax ~ 85 / 43 / 98 fF). Each
*      slice's C-V step, smeared by the swing, adds most slope ~0.2 V below its tap at 27 C. Widths fitted to
*      single-slice runs (a 3.2 GHz swing, -40 and 125 C, tt, ss and ff) and to the osc bench's tuning curves:
*      the bottom slice holds Kvco at the low end when hot, the top one at the high end when cold, the middle
*      one the dip between them; ~80 fF of span a node (was 65-75); 65-92 MHz/V over the window centre +-0.28 V
*      (osc bench's ramp, tt, ss_hot, ff_cold, -40 and 125 C).
*      Ca ~ 5.5 Cmax for the two lower slices: 15.1 x 15.1 (~470 fF), 10.62 x 10.62 (~230 fF); the top slice
*      8.37 x 8.37 (~150 fF, 1.5 Cmax: the oxide, above). Rv 30 kohm to the tap: corner with Ca + Cvar
*      10-20 MHz; 0.03 mS load a slice.
XCa1p tp  gv1p sky130_fd_pr__cap_mim_m3_1 w=15.1 l=15.1
XMv1p vss gv1p vss vctrl sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRv1p gv1p vk1 vss sky130_fd_pr__res_high_po_0p35 l=31.2
XCa2p tp  gv2p sky130_fd_pr__cap_mim_m3_1 w=10.62 l=10.62
XMv2p vss gv2p vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRv2p gv2p vk2 vss sky130_fd_pr__res_high_po_0p35 l=31.2
XCa3p tp  gv3p sky130_fd_pr__cap_mim_m3_1 w=8.37 l=8.37
XMv3p vss gv3p vss vctrl sky130_fd_pr__pfet_01v8 w=23 l=0.5 ad=6.67 as=6.67 pd=46.58 ps=46.58
XRv3p gv3p vk3 vss sky130_fd_pr__res_high_po_0p35 l=31.2
XCa1n tn  gv1n sky130_fd_pr__cap_mim_m3_1 w=15.1 l=15.1
XMv1n vss gv1n vss vctrl sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRv1n gv1n vk1 vss sky130_fd_pr__res_high_po_0p35 l=31.2
XCa2n tn  gv2n sky130_fd_pr__cap_mim_m3_1 w=10.62 l=10.62
XMv2n vss gv2n vss vctrl sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRv2n gv2n vk2 vss sky130_fd_pr__res_high_po_0p35 l=31.2
XCa3n tn  gv3n sky130_fd_pr__cap_mim_m3_1 w=8.37 l=8.37
XMv3n vss gv3n vss vctrl sky130_fd_pr__pfet_01v8 w=23 l=0.5 ad=6.67 as=6.67 pd=46.58 ps=46.58
XRv3n gv3n vk3 vss sky130_fd_pr__res_high_po_0p35 l=31.2

* ---- fixed tank capacitance a side (~1.04 pF): sets the band centre with L 1.5 nH (total ~1.7 pF a node at
*      3.2 GHz); 80 fF less than with three smaller slices and W 20, for the larger varactors' minimum C, the
*      wider cross pair and the top band's margin, and 20 fF less again for the drawn array, whose extraction
*      takes ~2.5 % off the top band (bank nodes' plate and junction C, tank routes)
XCfp tp vss sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6
XCfn tn vss sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6
.ends lecor_tank
