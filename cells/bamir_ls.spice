* ============================================================================
* bamir_ls.spice  source-follower level shifter
* ============================================================================
.subckt bamir_ls vdd vss inp inn outp outn vbn en_n

* ---------------------------------------------------------------- followers
XM1  drain inp  outp vss sg13_hv_nmos w=100u l=0.5u ng=20 as=34p ad=34p ps=213.6u pd=213.6u  ; gm/ID 19, 5 Iu
XM2  drain inn  outn vss sg13_hv_nmos w=100u l=0.5u ng=20 as=34p ad=34p ps=213.6u pd=213.6u

* ---------------------------------------------------------------- power-down
* The followers' drains are cut, not the sinks, because with en low the
* multiplier outputs rise to vdd and the filter outputs are held at vss, so a
* follower would still feed the MFB resistors.
XM5  drain en_n vdd  vdd sg13_hv_pmos w=20u l=0.4u ng=4 as=6.8p ad=6.8p ps=42.72u pd=42.72u  ; 10 Iu at about 30 mV

* ---------------------------------------------------------------- sinks
XM3  outp vbn  vss  vss sg13_hv_nmos w=10u l=2u ng=5 as=3.4p ad=3.4p ps=23.4u pd=23.4u  ; 5 Iu
XM4  outn vbn  vss  vss sg13_hv_nmos w=10u l=2u ng=5 as=3.4p ad=3.4p ps=23.4u pd=23.4u

.ends bamir_ls
