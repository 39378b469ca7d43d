* ============================================================================
* bamir_ls.spice  source-follower level shifter
* ============================================================================
.subckt bamir_ls vdd vss inp inn outp outn vbn

* ---------------------------------------------------------------- followers
XM1  vdd  inp  outp vss sg13_hv_nmos w=100u l=0.5u ng=20 as=34p ad=34p ps=213.6u pd=213.6u  ; gm/ID 19, 5 Iu
XM2  vdd  inn  outn vss sg13_hv_nmos w=100u l=0.5u ng=20 as=34p ad=34p ps=213.6u pd=213.6u

* ---------------------------------------------------------------- sinks
XM3  outp vbn  vss  vss sg13_hv_nmos w=10u l=2u ng=5 as=3.4p ad=3.4p ps=23.4u pd=23.4u  ; 5 Iu
XM4  outn vbn  vss  vss sg13_hv_nmos w=10u l=2u ng=5 as=3.4p ad=3.4p ps=23.4u pd=23.4u

.ends bamir_ls
