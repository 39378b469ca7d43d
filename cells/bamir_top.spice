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

* ---------------------------------------------------------------- wires between blocks
* From the floorplan (datasheet, section 8.2). Lines are 0.3 um wide at
* 1.0 um spacing, or 1.2 um where they continue the core's centre tracks.
* Per um, from the kit's Magic extraction rules for the middle one of five
* such lines: Metal3 39.2 aF to each neighbour at 1.0 um, 32.5 aF at 1.2 um,
* 13 to 15 aF to the substrate; Metal4 49.5 aF to each neighbour at 1.0 um,
* 9.4 aF to the substrate. A vss shield counts as vss.

* LO pairs, 200 um each: 85 um of Metal4 as a pair between vss shields in
* the top channel, 93 um of Metal3 between vss shields down the gap between
* the converters, 20 um of Metal3 among the core's centre tracks
Cwlop     lop    vss    12.75f
Cwlon     lon    vss    12.75f
Cwlo1p    lo1p   vss    13.40f
Cwlo1n    lo1n   vss    13.40f
Cklo      lop    lon    4.21f
Cklo1     lo1p   lo1n   4.21f
Cklop1    lop    en     0.65f
Cklop2    lop    vbp    0.65f
Cklon1    lon    vcm_ref 0.65f
Cklon2    lon    en_n   0.65f
Cklo1p    lo1p   en     0.65f
Cklo1n    lo1n   en_n   0.65f

* rf pairs, 95 um each: 35 um of Metal4 in the lower channel and 55 um of
* Metal3 down the core's side, as a pair between vss shields, and a 5 um stub
Cwrf1p    rf1p   vss    5.14f
Cwrf1n    rf1n   vss    5.14f
Cwrf2p    rf2p   vss    5.14f
Cwrf2n    rf2n   vss    5.14f
Ckrf1     rf1p   rf1n   3.89f
Ckrf2     rf2p   rf2n   3.89f

* filter links, Metal3 pairs between vss shields in the gap beside the core:
* sum 40 um, fb 135 and 165 um, ls 40 and 65 um, vdc 100 and 195 um
Cwsum1p   sum1p  vss    2.10f
Cwsum1n   sum1n  vss    2.10f
Cwsum2p   sum2p  vss    2.10f
Cwsum2n   sum2n  vss    2.10f
Cksum1    sum1p  sum1n  1.57f
Cksum2    sum2p  sum2n  1.57f
Cwfb1p    fb1p   vss    7.07f
Cwfb1n    fb1n   vss    8.65f
Cwfb2p    fb2p   vss    7.07f
Cwfb2n    fb2n   vss    8.65f
Ckfb1     fb1p   fb1n   5.29f
Ckfb2     fb2p   fb2n   5.29f
Cwls1p    ls1p   vss    2.10f
Cwls1n    ls1n   vss    3.41f
Cwls2p    ls2p   vss    2.10f
Cwls2n    ls2n   vss    3.41f
Ckls1     ls1p   ls1n   1.57f
Ckls2     ls2p   ls2n   1.57f
Cwvdc1p   vdc1p  vss    5.24f
Cwvdc1n   vdc1n  vss    10.22f
Cwvdc2p   vdc2p  vss    5.24f
Cwvdc2n   vdc2n  vss    10.22f
Ckvdc1    vdc1p  vdc1n  3.92f
Ckvdc2    vdc2p  vdc2n  3.92f

* bias to the core, 200 um of Metal4 in the lower channel, in the order
* vss en en_n vss vbp vbn vcm_ref vss
Cwen      en     vss    14.28f   ; 50 um more from its pin
Cwvbn     vbn    vss    1.88f
Cwvcmref  vcm_ref vss   11.78f
Cken      en     en_n   9.90f
Ckvbn1    vbp    vbn    9.90f
Ckvbn2    vbn    vcm_ref 9.90f

* bias to the converters, 500 um of Metal4 and Metal3 to both, in the order
* vss rel_n en_n vss vbp vcm_lo vcm_hi vss, and pol and pol_n, 450 um from
* their pins as a pair between vss shields. en_n and vbp add their share of
* the core bundle.
Cwreln    rel_n  vss    29.45f
Cwenn     en_n   vss    41.23f
Cwvbp     vbp    vss    41.23f
Cwvcmlo   vcm_lo vss    4.70f
Cwvcmhi   vcm_hi vss    29.45f
Ckreln    rel_n  en_n   24.75f
Ckvbp     vbp    vcm_lo 24.75f
Ckvcm     vcm_lo vcm_hi 24.75f
Cwpol     pol    vss    26.51f
Cwpoln    pol_n  vss    26.51f
Ckpol     pol    pol_n  22.28f

* inputs, 72 um of TopMetal1 from the pins to each converter's input plate
Cwvin     vin    vss    2.0f
Cwvout    vout   vss    2.0f
.ends bamir_top
