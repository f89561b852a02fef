* lecor_pfd: placeholder, first cut not yet written
.subckt lecor_pfd vdd vss ref div arm up upb dn dnb
.ends lecor_pfd
