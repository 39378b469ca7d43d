* placeholder, replaced by the block design
.subckt bamir_mixer vdd vss rfp rfn lop lon outp outn vbn
.ends bamir_mixer
