* lecor_array: placeholder, first cut not yet written
.subckt lecor_array tp0 tp1 tp2 tp3 tn0 tn1 tn2 tn3 cgp0 cgp1 cgp2 cgp3 cgn0 cgn1 cgn2 cgn3 vb_cpl b0 b1 b2 b3 vss
.ends lecor_array
