* ============================================================================
* bamir_top.spice  BAMIR readout, reference, converters and core
* ============================================================================

.subckt bamir_top vdd vss vin vout pol pol_n en vdc1p vdc1n vdc2p vdc2n

* ---------------------------------------------------------------- bias
Xref      vdd vss vbn vbp vcm_lo vcm_hi vcm_ref en en_n rel_n          bamir_ref

* ---------------------------------------------------------------- converters
Xs2d_in   vdd vss vin  rf1p rf1n lo1p lo1n pol pol_n vbp vcm_lo vcm_hi en_n rel_n bamir_s2d
Xs2d_out  vdd vss vout rf2p rf2n lop  lon  pol pol_n vbp vcm_lo vcm_hi en_n rel_n bamir_s2d

* ---------------------------------------------------------------- core
* Each OTA senses its common mode at its own outputs, so cmNp and cmNn are
* tied to outNp and outNn here, outside the drawn core.
Xcore     vdd vss vbn vbp vcm_ref lop lon lo1p lo1n rf1p rf1n rf2p rf2n
+         ls1p ls1n ls2p ls2n sum1p sum1n sum2p sum2n
+         fb1p fb1n fb2p fb2n fb1p fb1n fb2p fb2n en en_n               bamir_core

* ---------------------------------------------------------------- filters
Xmfb1     vss ls1p ls1n sum1p sum1n fb1p fb1n vdc1p vdc1n             bamir_mfb
Xmfb2     vss ls2p ls2n sum2p sum2n fb2p fb2n vdc2p vdc2n             bamir_mfb
.ends bamir_top
