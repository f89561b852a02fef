* lecor_sampler: placeholder, first cut not yet written
.subckt lecor_sampler vdd vss ck0 ck1 ck2 ck3 ord0 ord1 ord2 ib
.ends lecor_sampler
