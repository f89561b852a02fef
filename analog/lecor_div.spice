* lecor_div: placeholder, first cut not yet written
.subckt lecor_div vdd vss rstb ck cnt div
.ends lecor_div
