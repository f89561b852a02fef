* lecor_pll: the whole loop, the level above the leaf cells
* The receiver's 20 fF sampler load on each phase belongs to the bench, not to this cell.
.subckt lecor_pll vdd vss ref rstb bias_en tail_en cpl_strong b0 b1 b2 b3 cp_en pre cp_code0 cp_code1 arm
+ out_en vctrl ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 cnt div ord0 ord1 ord2 wide
* bias
xbias vdd vss bias_en ib_osc ib_cpl ib_buf ib_smp lecor_bias
* the oscillator's regulated rail and its varactor taps' filtered reference, enabled with the bias
xrego vdd vss bias_en vddo vref_f lecor_vreg mp=200 mcs=30
* detector, pump and filter
xpfd vdd vss ref div arm up upb dn dnb wide lecor_pfd
xcp vdd vss up upb dn dnb cp_en pre cp_code0 cp_code1 vctrl lecor_cp
xlf vctrl vss lecor_lf
* coupled oscillator
xosc vdd vss vddo vref_f vctrl b0 b1 b2 b3 ib_osc ib_cpl cpl_strong tail_en t0p t0n t1p t1n t2p t2n t3p t3n lecor_osc
* eight buffers, ph_k from T_k+ and ph_(k+4) from T_k-
xob0 vdd vss t0p t0n out_en ib_buf ck0 ph0 lecor_obuf
xob1 vdd vss t1p t1n out_en ib_buf ck1 ph1 lecor_obuf
xob2 vdd vss t2p t2n out_en ib_buf ck2 ph2 lecor_obuf
xob3 vdd vss t3p t3n out_en ib_buf ck3 ph3 lecor_obuf
xob4 vdd vss t0n t0p out_en ib_buf ck4 ph4 lecor_obuf
xob5 vdd vss t1n t1p out_en ib_buf ck5 ph5 lecor_obuf
xob6 vdd vss t2n t2p out_en ib_buf ck6 ph6 lecor_obuf
xob7 vdd vss t3n t3p out_en ib_buf ck7 ph7 lecor_obuf
* divider on ck0, its replica load on the other seven clocks
xdiv vdd vss rstb ck0 cnt div lecor_div
xdl1 vdd vss ck1 lecor_dload
xdl2 vdd vss ck2 lecor_dload
xdl3 vdd vss ck3 lecor_dload
xdl4 vdd vss ck4 lecor_dload
xdl5 vdd vss ck5 lecor_dload
xdl6 vdd vss ck6 lecor_dload
xdl7 vdd vss ck7 lecor_dload
* phase-order sampler on ck0..ck3
xsmp vdd vss ck0 ck1 ck2 ck3 ord0 ord1 ord2 ib_smp lecor_sampler
* wire load estimates of this undrawn level: tank node to buffer 60 um at 0.05 fF/um, ck to load 50 um, div
* back to the detector 100 um
cw_t0p t0p vss 3f
cw_t0n t0n vss 3f
cw_t1p t1p vss 3f
cw_t1n t1n vss 3f
cw_t2p t2p vss 3f
cw_t2n t2n vss 3f
cw_t3p t3p vss 3f
cw_t3n t3n vss 3f
cw_ck0 ck0 vss 3f
cw_ck1 ck1 vss 3f
cw_ck2 ck2 vss 3f
cw_ck3 ck3 vss 3f
cw_ck4 ck4 vss 3f
cw_ck5 ck5 vss 3f
cw_ck6 ck6 vss 3f
cw_ck7 ck7 vss 3f
cw_div div vss 5f
* wide to the logic's synchroniser, 100 um
cw_wide wide vss 5f
.ends lecor_pll
