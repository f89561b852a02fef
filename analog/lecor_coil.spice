* lecor_coil: placeholder, first cut not yet written
.subckt lecor_coil a b ct sub
.ends lecor_coil
