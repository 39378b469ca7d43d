* ============================================================================
* bamir_top.spice  BAMIR readout, reference, converters and channels
* ============================================================================

* ---------------------------------------------------------------- LO dummy load
* Two quad inputs, as the Vout converter sees them, so that both converters
* carry the same load and keep the same phase.
.subckt bamir_lo_dummy vdd vss lop lon vbn
.ends bamir_lo_dummy

.subckt bamir_top vdd vss vin vout pol pol_n vdc1p vdc1n vdc2p vdc2n

* ---------------------------------------------------------------- bias
Xref      vdd vss vbn vbp vcm_lo vcm_hi vcm_ref                       bamir_ref

* ---------------------------------------------------------------- converters
Xs2d_in   vdd vss vin  rf1p rf1n lo1p lo1n pol pol_n vbp vcm_lo vcm_hi bamir_s2d
Xs2d_out  vdd vss vout rf2p rf2n lop  lon  pol pol_n vbp vcm_lo vcm_hi bamir_s2d
Xdummy1   vdd vss lo1p lo1n vbn                                       bamir_lo_dummy
Xdummy2   vdd vss lo1p lo1n vbn                                       bamir_lo_dummy

* ---------------------------------------------------------------- channels
Xch1      vdd vss rf1p rf1n lop lon vdc1p vdc1n vbn vbp vcm_ref       bamir_channel
Xch2      vdd vss rf2p rf2n lop lon vdc2p vdc2n vbn vbp vcm_ref       bamir_channel
.ends bamir_top
