* lecor_lf: placeholder, first cut not yet written
.subckt lecor_lf vctrl vss
.ends lecor_lf
