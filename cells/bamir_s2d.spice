* ============================================================================
* bamir_s2d.spice  phase-splitter converter with polarity crossbar
* ============================================================================
.subckt bamir_s2d vdd vss in rfp rfn lop lon pol pol_n vbp vcm_lo vcm_hi en_n rel_n

* ---------------------------------------------------------------- replica bias
XM10 bias  vbp  vdd  vdd sg13_hv_pmos w=16u  l=2u   ng=2  as=5.44p ad=5.44p ps=33.36u pd=33.36u  ; 2 Iu
XM11 bias  bias rep  vss sg13_hv_nmos w=5.6u l=0.5u ng=1  as=1.9p  ad=1.9p  ps=11.88u pd=11.88u  ; XM1 density at 2 Iu
XR11 rep   vss  vss  rppd w=1u l=112u b=0                                                       ; 16 R_S

* ---------------------------------------------------------------- input coupling
XC1  in    gate cap_cmim w=36u l=37u
XR1  bias  gate vss  rhigh w=0.5u l=220u b=0                                                   ; 700 kohm, input high-pass near 140 kHz

* ---------------------------------------------------------------- phase splitter
XM1  drain gate source vss sg13_hv_nmos w=90u l=0.5u ng=20 as=30.6p ad=30.6p ps=193.6u pd=193.6u  ; 32 Iu, gm/ID 11
XR2  vdd   drain  vss rppd w=2u l=14u b=0   ; R_D, 0.8 V at tt, 1 V at fast_hot
XR3  source vss   vss rppd w=2u l=14u b=0   ; R_S, gm R_S 9

* ---------------------------------------------------------------- output coupling
XC2  source rf_pos cap_cmim w=36u l=37u
XC3  drain  rf_neg cap_cmim w=36u l=37u
XC4  source lo_pos cap_cmim w=52u l=52u   ; 4 pF against the quad gate load
XC5  drain  lo_neg cap_cmim w=52u l=52u
XR4  vcm_lo rf_pos vss rhigh w=0.5u l=120u b=0   ; 400k, rf gates settle before the first reading
XR5  vcm_lo rf_neg vss rhigh w=0.5u l=120u b=0
XR6  vcm_hi lo_pos vss rhigh w=0.5u l=300u b=0   ; 1 Mohm, no DC current
XR7  vcm_hi lo_neg vss rhigh w=0.5u l=300u b=0
XR8  lo_pos lo_neg vss rhigh w=0.5u l=120u b=0   ; 400k, the pair's difference settles in 1 us

* ---------------------------------------------------------------- rf crossbar, held straight
* The off branch stays in place so the rf outputs see the same crossbar load
* as the lo outputs and both paths keep the same phase.
XM20 rf_pos vdd  rfp vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u     ; minimum L, light gate load
XM21 rf_pos vss  rfp vdd sg13_hv_pmos w=8u l=0.4u  ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM22 rf_neg vdd  rfn vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM23 rf_neg vss  rfn vdd sg13_hv_pmos w=8u l=0.4u  ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM24 rf_pos vss  rfn vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM25 rf_pos vdd  rfn vdd sg13_hv_pmos w=8u l=0.4u  ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM26 rf_neg vss  rfp vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM27 rf_neg vdd  rfp vdd sg13_hv_pmos w=8u l=0.4u  ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* ---------------------------------------------------------------- lo crossbar, set by pol
* The narrow NMOS is deliberate. The crossbar's resistance into the quad gates
* delays the LO by about as much as the multiplier's tail nodes delay the rf
* current. A 4u switch put the effective phase near -2 degrees, a 2u one at
* +1.7 degrees at slow_cold with the drawn core. 2.4u gives -0.41, +0.80 and
* -0.94 degrees at tt, slow_cold and fast_hot.
XM30 lo_pos pol   lop vss sg13_hv_nmos w=2.4u l=0.45u ng=1 as=0.82p ad=0.82p ps=5.48u pd=5.48u
XM31 lo_pos pol_n lop vdd sg13_hv_pmos w=16u l=0.4u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u
XM32 lo_neg pol   lon vss sg13_hv_nmos w=2.4u l=0.45u ng=1 as=0.82p ad=0.82p ps=5.48u pd=5.48u
XM33 lo_neg pol_n lon vdd sg13_hv_pmos w=16u l=0.4u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u
XM34 lo_pos pol_n lon vss sg13_hv_nmos w=2.4u l=0.45u ng=1 as=0.82p ad=0.82p ps=5.48u pd=5.48u
XM35 lo_pos pol   lon vdd sg13_hv_pmos w=16u l=0.4u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u
XM36 lo_neg pol_n lop vss sg13_hv_nmos w=2.4u l=0.45u ng=1 as=0.82p ad=0.82p ps=5.48u pd=5.48u
XM37 lo_neg pol   lop vdd sg13_hv_pmos w=16u l=0.4u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u

* ---------------------------------------------------------------- power-down and clamps
* The coupling nodes lose their charge while the splitter is off, so each is
* held on its bias line until rel_n falls, after the splitter and the lines
* have settled. Each pair is also shorted, so both nodes are released at the
* same level.
XM12 bias   en_n  vss    vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; splitter off
XM13 gate   rel_n bias   vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; 2 pF, tens of ns
XM14 rf_pos rel_n vcm_lo vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; about 8k into 2 pF
XM15 rf_neg rel_n vcm_lo vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM16 rf_pos rel_n rf_neg vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; pair short
XM17 lo_pos rel_n vcm_hi vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; about 8k into 4 pF
XM18 lo_neg rel_n vcm_hi vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM19 lo_pos rel_n lo_neg vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     ; pair short

.ends bamir_s2d
