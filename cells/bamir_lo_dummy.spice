* ============================================================================
* bamir_lo_dummy.spice  LO load of the Vin converter
* ============================================================================
* Two quads' worth of gates on each LO pin, biased in weak inversion at 1 Iu
* per pair.
.subckt bamir_lo_dummy vdd vss lop lon vbn
XM1  vdd  lop  pair_a vss sg13_hv_nmos w=100u l=1u ng=20 as=34p ad=34p ps=213.6u pd=213.6u  ; quad device
XM2  vdd  lon  pair_a vss sg13_hv_nmos w=100u l=1u ng=20 as=34p ad=34p ps=213.6u pd=213.6u
XM3  vdd  lon  pair_b vss sg13_hv_nmos w=100u l=1u ng=20 as=34p ad=34p ps=213.6u pd=213.6u
XM4  vdd  lop  pair_b vss sg13_hv_nmos w=100u l=1u ng=20 as=34p ad=34p ps=213.6u pd=213.6u
XM5  vdd  lop  pair_c vss sg13_hv_nmos w=100u l=1u ng=20 as=34p ad=34p ps=213.6u pd=213.6u
XM6  vdd  lon  pair_c vss sg13_hv_nmos w=100u l=1u ng=20 as=34p ad=34p ps=213.6u pd=213.6u
XM7  vdd  lon  pair_d vss sg13_hv_nmos w=100u l=1u ng=20 as=34p ad=34p ps=213.6u pd=213.6u
XM8  vdd  lop  pair_d vss sg13_hv_nmos w=100u l=1u ng=20 as=34p ad=34p ps=213.6u pd=213.6u
XM9  pair_a vbn vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 1 Iu
XM10 pair_b vbn vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM11 pair_c vbn vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM12 pair_d vbn vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends bamir_lo_dummy
