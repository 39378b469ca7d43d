* ============================================================================
* bamir_mixer.spice  Gilbert multiplier, weak-inversion quad
* ============================================================================
.subckt bamir_mixer vdd vss rfp rfn lop lon outp outn vbp

* ---------------------------------------------------------------- rf pair
* Each source runs to vss through two source resistor units of bamir_ref's
* vcm_lo replica, so the pair carries 2 Iu a side with no tail sink. A sink
* near its triode edge expanded the gain with the rf swing.
XM1  tail_a rfp  src_a vss sg13_hv_nmos w=48u  l=0.5u ng=8  as=16.32p ad=16.32p ps=101.4u pd=101.4u  ; 2 Iu, gm/ID 20
XM2  tail_b rfn  src_b vss sg13_hv_nmos w=48u  l=0.5u ng=8  as=16.32p ad=16.32p ps=101.4u pd=101.4u
XR1  src_a  vss  vss rppd w=1u l=110u b=0   ; R_S, 16% rf modulation at 100 mV
XR2  src_a  vss  vss rppd w=1u l=110u b=0
XR3  src_b  vss  vss rppd w=1u l=110u b=0
XR4  src_b  vss  vss rppd w=1u l=110u b=0

* ---------------------------------------------------------------- quad bleed
* Part of each rf current comes from a PMOS source, so the quad carries
* 1.25 Iu a pair. Its offset current falls with its current while the rf
* signal current does not. A mismatch between the two bleeds splits evenly in
* a balanced quad and leaves no output offset. More bleed raises the tail
* impedance and compresses the gain at slow_cold.
XM9  tail_a vbp  vdd vdd sg13_hv_pmos w=6u   l=2u   ng=1  as=2.04p  ad=2.04p  ps=12.68u pd=12.68u  ; 0.75 Iu
XM10 tail_b vbp  vdd vdd sg13_hv_pmos w=6u   l=2u   ng=1  as=2.04p  ad=2.04p  ps=12.68u pd=12.68u

* ---------------------------------------------------------------- lo quad
XM3  outn   lop  tail_a vss sg13_hv_nmos w=100u l=1u ng=20 as=34p    ad=34p    ps=213.6u pd=213.6u  ; 0.63 Iu, gm/ID 21 at fast_hot
XM4  outp   lon  tail_a vss sg13_hv_nmos w=100u l=1u ng=20 as=34p    ad=34p    ps=213.6u pd=213.6u
XM5  outn   lon  tail_b vss sg13_hv_nmos w=100u l=1u ng=20 as=34p    ad=34p    ps=213.6u pd=213.6u
XM6  outp   lop  tail_b vss sg13_hv_nmos w=100u l=1u ng=20 as=34p    ad=34p    ps=213.6u pd=213.6u

* ---------------------------------------------------------------- loads
* Plain resistors to vdd. A PMOS current source made five times the noise
* current of its 57k load at the same current, and with no load devices there
* is no common-mode loop to stabilise. The output common mode is vdd less
* 1.25 Iu R, which tracks the rppd-based Iu.
XR5  outp   vdd  vss  rppd w=1u l=220u b=0   ; 57k a side, 1.0 V drop at tt
XR6  outn   vdd  vss  rppd w=1u l=220u b=0

* ---------------------------------------------------------------- 2f pre-filter
XC1  outp   vdd  cap_cmim w=17u l=17u        ; 0.43p, 6 MHz with the loads
XC2  outn   vdd  cap_cmim w=17u l=17u

.ends bamir_mixer
