* ============================================================================
* bamir_mixer.spice  Gilbert multiplier, weak-inversion quad
* ============================================================================
.subckt bamir_mixer vdd vss rfp rfn lop lon outp outn vbn

* ---------------------------------------------------------------- rf pair
XM1  tail_a rfp  src_a vss sg13_hv_nmos w=25u l=0.5u ng=5 as=8.5p ad=8.5p ps=53.4u pd=53.4u  ; gm/ID 10, 10 Iu
XM2  tail_b rfn  src_b vss sg13_hv_nmos w=25u l=0.5u ng=5 as=8.5p ad=8.5p ps=53.4u pd=53.4u
XR1  src_a  src_b vss rppd w=1u l=54u b=0   ; R_E, 9% rf modulation at 100 mV

* ---------------------------------------------------------------- tail sinks
XM7  src_a  vbn  vss vss sg13_hv_nmos w=20u l=2u ng=10 as=6.8p ad=6.8p ps=46.8u pd=46.8u   ; 10 Iu
XM8  src_b  vbn  vss vss sg13_hv_nmos w=20u l=2u ng=10 as=6.8p ad=6.8p ps=46.8u pd=46.8u

* ---------------------------------------------------------------- lo quad
XM3  outn   lop  tail_a vss sg13_hv_nmos w=120u l=0.45u ng=24 as=40.8p ad=40.8p ps=256.32u pd=256.32u ; gm/ID 23 at 5 Iu
XM4  outp   lon  tail_a vss sg13_hv_nmos w=120u l=0.45u ng=24 as=40.8p ad=40.8p ps=256.32u pd=256.32u
XM5  outn   lon  tail_b vss sg13_hv_nmos w=120u l=0.45u ng=24 as=40.8p ad=40.8p ps=256.32u pd=256.32u
XM6  outp   lop  tail_b vss sg13_hv_nmos w=120u l=0.45u ng=24 as=40.8p ad=40.8p ps=256.32u pd=256.32u

* ---------------------------------------------------------------- loads
XR2  vdd    outp vss rppd w=2u l=184u b=0   ; 24 kohm, 2 Iu, 0.38 V drop
XR3  vdd    outn vss rppd w=2u l=184u b=0

* ---------------------------------------------------------------- load bleed
* The PMOS sources carry 80% of the tail current, so the rppd loads can be
* five times larger at the same drop and the conversion gain rises with them.
* They are mirrored from vbn to track the tails.
XM11 pbias  vbn   vss vss sg13_hv_nmos w=2u  l=2u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   ; 1 Iu
XM12 pbias  pbias vdd vdd sg13_hv_pmos w=16u  l=1u ng=1 as=5.44p  ad=5.44p  ps=32.68u pd=32.68u
XM9  outp   pbias vdd vdd sg13_hv_pmos w=128u l=1u ng=16 as=43.52p ad=43.52p ps=266.88u pd=266.88u  ; 8 Iu
XM10 outn   pbias vdd vdd sg13_hv_pmos w=128u l=1u ng=16 as=43.52p ad=43.52p ps=266.88u pd=266.88u

* ---------------------------------------------------------------- 2f pre-filter
* Holds the 60 MHz swing off the quad drains, whose short-channel output
* conductance would otherwise rectify it into a gain error.
XC1  outp   outn cap_cmim w=36u l=37u

* ---------------------------------------------------------------- wire load
Cw1  tail_a vss 10f
Cw2  tail_b vss 10f
Cw3  outp   vss 10f
Cw4  outn   vss 10f
Cw5  src_a  vss 5f
Cw6  src_b  vss 5f
.ends bamir_mixer
