* ============================================================================
* bamir_top.spice  BAMIR readout, reference, converters and channels
* ============================================================================

* ---------------------------------------------------------------- LO dummy load
* Two quads' worth of gates on each LO pin, biased in weak inversion at
* 1 Iu per pair. The gate capacitance of a weak-inversion device hardly
* depends on its current, so the full quad current is not needed.
.subckt bamir_lo_dummy vdd vss lop lon vbn
XM1  vdd  lop  pair_a vss sg13_hv_nmos w=120u l=0.45u ng=24 as=40.8p ad=40.8p ps=256.32u pd=256.32u  ; quad device, gm/ID above 25
XM2  vdd  lon  pair_a vss sg13_hv_nmos w=120u l=0.45u ng=24 as=40.8p ad=40.8p ps=256.32u pd=256.32u
XM3  vdd  lon  pair_b vss sg13_hv_nmos w=120u l=0.45u ng=24 as=40.8p ad=40.8p ps=256.32u pd=256.32u
XM4  vdd  lop  pair_b vss sg13_hv_nmos w=120u l=0.45u ng=24 as=40.8p ad=40.8p ps=256.32u pd=256.32u
XM5  vdd  lop  pair_c vss sg13_hv_nmos w=120u l=0.45u ng=24 as=40.8p ad=40.8p ps=256.32u pd=256.32u
XM6  vdd  lon  pair_c vss sg13_hv_nmos w=120u l=0.45u ng=24 as=40.8p ad=40.8p ps=256.32u pd=256.32u
XM7  vdd  lon  pair_d vss sg13_hv_nmos w=120u l=0.45u ng=24 as=40.8p ad=40.8p ps=256.32u pd=256.32u
XM8  vdd  lop  pair_d vss sg13_hv_nmos w=120u l=0.45u ng=24 as=40.8p ad=40.8p ps=256.32u pd=256.32u
XM9  pair_a vbn vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 1 Iu
XM10 pair_b vbn vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM11 pair_c vbn vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM12 pair_d vbn vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends bamir_lo_dummy

.subckt bamir_top vdd vss vin vout pol pol_n vdc1p vdc1n vdc2p vdc2n

* ---------------------------------------------------------------- bias
Xref      vdd vss vbn vbp vcm_lo vcm_hi vcm_ref                       bamir_ref

* ---------------------------------------------------------------- converters
Xs2d_in   vdd vss vin  rf1p rf1n lo1p lo1n pol pol_n vbp vcm_lo vcm_hi bamir_s2d
Xs2d_out  vdd vss vout rf2p rf2n lop  lon  pol pol_n vbp vcm_lo vcm_hi bamir_s2d
Xdummy    vdd vss lo1p lo1n vbn                                       bamir_lo_dummy

* ---------------------------------------------------------------- channels
Xch1      vdd vss rf1p rf1n lop lon vdc1p vdc1n vbn vbp vcm_ref       bamir_channel
Xch2      vdd vss rf2p rf2n lop lon vdc2p vdc2n vbn vbp vcm_ref       bamir_channel
.ends bamir_top
