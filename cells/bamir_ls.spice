* placeholder, replaced by the block design
.subckt bamir_ls vdd vss inp inn outp outn vbn
.ends bamir_ls
