* ============================================================================
* bamir_top.spice  BAMIR readout, reference, converters and core
* ============================================================================

* ---------------------------------------------------------------- LO dummy load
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

.subckt bamir_top vdd vss vin vout pol pol_n vdc1p vdc1n vdc2p vdc2n

* ---------------------------------------------------------------- bias
Xref      vdd vss vbn vbp vcm_lo vcm_hi vcm_ref                       bamir_ref

* ---------------------------------------------------------------- converters
Xs2d_in   vdd vss vin  rf1p rf1n lo1p lo1n pol pol_n vbp vcm_lo vcm_hi bamir_s2d
Xs2d_out  vdd vss vout rf2p rf2n lop  lon  pol pol_n vbp vcm_lo vcm_hi bamir_s2d
Xdummy    vdd vss lo1p lo1n vbn                                       bamir_lo_dummy

* ---------------------------------------------------------------- core
* Each OTA senses its common mode at its own outputs, so cmNp and cmNn are
* tied to outNp and outNn here, outside the drawn core.
Xcore     vdd vss vbn vbp vcm_ref lop lon rf1p rf1n rf2p rf2n
+         ls1p ls1n ls2p ls2n sum1p sum1n sum2p sum2n
+         fb1p fb1n fb2p fb2n fb1p fb1n fb2p fb2n                     bamir_core

* ---------------------------------------------------------------- filters
Xmfb1     vss ls1p ls1n sum1p sum1n fb1p fb1n vdc1p vdc1n             bamir_mfb
Xmfb2     vss ls2p ls2n sum2p sum2n fb2p fb2n vdc2p vdc2n             bamir_mfb
.ends bamir_top
