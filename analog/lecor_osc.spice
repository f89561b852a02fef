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
Xarray t0p t1p t2p t3p t0n t1n t2n t3n cgp0 cgp1 cgp2 cgp3 cgn0 cgn1 cgn2 cgn3 vb_cpl vb_bank b0 b1 b2 b3 vss lecor_array
* The routes between the tanks and the coupling gates are in the drawn array's extraction. The route from each
* tank node to its buffer is an estimate in lecor_pll.
.ends lecor_osc
