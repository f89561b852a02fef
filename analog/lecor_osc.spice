* lecor_osc: four LC stages in a ring with phase-shifted capacitive coupling
* The coils' centre taps, vb and vbb on the regulated rail vddo; the varactor taps from the filtered reference vref_f
* (both from lecor_vreg in the level above).
.subckt lecor_osc vdd vss vddo vref_f vctrl b0 b1 b2 b3 ib_reg ib_cpl cpl_strong tail_en t0p t0n t1p t1n t2p t2n t3p t3n

Xtank0 vdd vss vddo vref_f vctrl t0p t0n cgp0 cgn0 ib_reg ib_cpl cpl_strong tail_en vb_cpl vb_bank lecor_tank
Xcoil0 t0p t0n vddo vss lecor_coil
Xtank1 vdd vss vddo vref_f vctrl t1p t1n cgp1 cgn1 ib_reg ib_cpl cpl_strong tail_en vb_cpl vb_bank lecor_tank
Xcoil1 t1p t1n vddo vss lecor_coil
Xtank2 vdd vss vddo vref_f vctrl t2p t2n cgp2 cgn2 ib_reg ib_cpl cpl_strong tail_en vb_cpl vb_bank lecor_tank
Xcoil2 t2p t2n vddo vss lecor_coil
Xtank3 vdd vss vddo vref_f vctrl t3p t3n cgp3 cgn3 ib_reg ib_cpl cpl_strong tail_en vb_cpl vb_bank lecor_tank
Xcoil3 t3p t3n vddo vss lecor_coil
* band bits to the bank switches' gates through two inverters on vddo: a switch's on-resistance follows its gate
* (Q of the switched capacitor, so its effective C), and a gate at vdd pushed 0.47 / 1.23 MHz/V from vdd (tt band
* 5, ss_hot band 2); on vddo that part is behind the regulator. The first stage's gates see vdd logic: its pfet is
* off at vdd > vddo, and no gate oxide sees more than vdd.
XMbi0p bi0 b0 vddo vddo sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ minimum: the bits are static
XMbi0n bi0 b0 vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMbo0p bo0 bi0 vddo vddo sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four switches' gates, 22 um in all at bit 0 to 176 um at bit 3: settles in ns, the bits change in us
XMbo0n bo0 bi0 vss  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbi1p bi1 b1 vddo vddo sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMbi1n bi1 b1 vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMbo1p bo1 bi1 vddo vddo sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbo1n bo1 bi1 vss  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbi2p bi2 b2 vddo vddo sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMbi2n bi2 b2 vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMbo2p bo2 bi2 vddo vddo sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbo2n bo2 bi2 vss  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbi3p bi3 b3 vddo vddo sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMbi3n bi3 b3 vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMbo3p bo3 bi3 vddo vddo sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbo3n bo3 bi3 vss  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xarray t0p t1p t2p t3p t0n t1n t2n t3n cgp0 cgp1 cgp2 cgp3 cgn0 cgn1 cgn2 cgn3 vb_cpl vb_bank bo0 bo1 bo2 bo3 vss lecor_array
* The routes between the tanks and the coupling gates are in the drawn array's extraction. The route from each
* tank node to its buffer is an estimate in lecor_pll.
.ends lecor_osc
