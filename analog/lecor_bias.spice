* lecor_bias: placeholder, first cut not yet written
.subckt lecor_bias vdd vss en ib_osc ib_cpl ib_buf ib_smp
.ends lecor_bias
