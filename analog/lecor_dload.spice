* lecor_dload: placeholder, first cut not yet written
.subckt lecor_dload vdd vss ck
.ends lecor_dload
