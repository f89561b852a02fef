* lecor_obuf: placeholder, first cut not yet written
.subckt lecor_obuf vdd vss ip in en ib ck out
.ends lecor_obuf
