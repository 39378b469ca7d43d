* placeholder, replaced by the block design
.subckt bamir_s2d vdd vss in rfp rfn lop lon pol pol_n vbp vcm_lo vcm_hi
.ends bamir_s2d
