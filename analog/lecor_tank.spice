* lecor_tank: placeholder, first cut not yet written
.subckt lecor_tank vdd vss vctrl tp tn cgp cgn ib_reg ib_cpl cpl_strong tail_en vb
.ends lecor_tank
