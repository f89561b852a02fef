* lecor_cp: placeholder, first cut not yet written
.subckt lecor_cp vdd vss up upb dn dnb cp_en pre cp_code0 cp_code1 vctrl
.ends lecor_cp
