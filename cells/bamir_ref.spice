* ============================================================================
* bamir_ref.spice  constant-gm reference and bias lines
* ============================================================================
.subckt bamir_ref vdd vss vbn vbp vcm_lo vcm_hi vcm_ref en en_n rel_n

* ---------------------------------------------------------------- core
* The core runs at 4 Iu, so its loop settles within 1 us after en rises,
* while the gate lines keep the unit devices' levels.
XM1   vbn     vbn     vss     vss  sg13_hv_nmos w=8u  l=2u   ng=4 as=2.72p  ad=2.72p  ps=18.72u pd=18.72u  ; NMOS diode, 4 Iu
XM2   vbp     vbn     ncore   vss  sg13_hv_nmos w=32u l=2u   ng=16 as=10.88p ad=10.88p ps=74.88u pd=74.88u ; K = 4 against XM1
XM3   vbp     vbp     vdd     vdd  sg13_hv_pmos w=32u l=2u   ng=4 as=10.88p ad=10.88p ps=66.72u pd=66.72u  ; PMOS diode, 4 Iu
XM4   vbn     vbp     vdd     vdd  sg13_hv_pmos w=32u l=2u   ng=4 as=10.88p ad=10.88p ps=66.72u pd=66.72u  ; 4 Iu into XM1
* Iu is set to 13.8 uA at tt, because rppd spread and temperature move it from
* 10.4 uA at slow_cold to 19.3 uA at fast_hot.
XR1A  ncore   vss     vss  rppd  w=1u l=60u b=0
XR1B  ncore   vss     vss  rppd  w=1u l=60u b=0
XR1C  ncore   vss     vss  rppd  w=1u l=60u b=0
XR1D  ncore   vss     vss  rppd  w=1u l=60u b=0

* ---------------------------------------------------------------- gate line decoupling
XC1   vbn     vss     cap_cmim w=36u l=36u
XC2   vdd     vbp     cap_cmim w=36u l=36u

* ---------------------------------------------------------------- start-up
XM5   nstart  vbn     nsup    vdd  sg13_hv_pmos w=1u  l=100u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   ; weak pull-up, below 1 uA
XM6   nstart  vbn     vss     vss  sg13_hv_nmos w=2u  l=2u   ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   ; unit sink, overrides XM5
XM7   vbp     nstart  vss     vss  sg13_hv_nmos w=2u  l=2u   ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   ; injector, off once running

* ---------------------------------------------------------------- vcm_ref divider
* 640k in all, 5 uA: vcm_ref drives only gates. XC3 keeps its 160k source
* settling in 80 ns after en rises, as the 40k divider with 1.9 pF did; a
* 0.3 us vcm_ref left the LO pair 1.18 mV apart at 5 us instead of 0.83 mV.
XR2   ndiv    ntop    vss  rppd  w=0.5u l=200u b=0   ; 400 squares a unit, four times the old 100-square unit
XR3   ntop    nmid    vss  rppd  w=0.5u l=200u b=0
XR4   nmid    vcm_ref vss  rppd  w=0.5u l=200u b=0
XR5   vcm_ref nlow    vss  rppd  w=0.5u l=200u b=0
XR6   nlow    nbot    vss  rppd  w=0.5u l=200u b=0
XR7   nbot    vss     vss  rppd  w=0.5u l=200u b=0
XC3   vcm_ref vss     cap_cmim w=18u l=18u                                                                     ; 0.5p, 80 ns with the 160k source

* ---------------------------------------------------------------- vcm_lo replica
* One rf device of bamir_mixer at Iu over one of its source resistors, so the
* multiplier's rf pairs carry 2 Iu a side. The leg runs twice over, because
* after en rises it charges the rf coupling capacitors of both converters.
XM8   vcm_lo  vbp     vdd     vdd  sg13_hv_pmos w=16u  l=2u   ng=2  as=5.44p  ad=5.44p  ps=33.36u pd=33.36u  ; 2 Iu
XM9   vcm_lo  vcm_lo  ntail   vss  sg13_hv_nmos w=48u  l=0.5u ng=8  as=16.32p ad=16.32p ps=101.44u pd=101.44u ; two halves of an rf device
XR8   ntail   vss     vss  rppd w=2u l=110u b=0                                                              ; two source resistor units, 0.37 V
XC4   vcm_lo  vss     cap_cmim w=45u l=45u

* ---------------------------------------------------------------- vcm_hi replica
* A quad device over 0.8 V, so the quad sources sit 0.45 V above the rf
* sources and the rf pair stays 0.3 V out of triode. The leg runs four times
* over, because after en rises it charges the LO coupling capacitors. A leg
* switched on only while clamped left floating nodes that stopped the
* operating point at tt.
XM10  vcm_hi  vbp     vdd     vdd  sg13_hv_pmos w=32u  l=2u   ng=4  as=10.88p ad=10.88p ps=66.72u pd=66.72u  ; 4 Iu
XM11  vcm_hi  vcm_hi  nquad   vss  sg13_hv_nmos w=400u l=1u   ng=80 as=136p   ad=136p   ps=854.4u pd=854.4u  ; four quad devices
XR9   nquad   vss     vss  rppd w=4u l=225u b=0                                                              ; quad source level
XC5   vcm_hi  vss     cap_cmim w=45u l=45u

* ---------------------------------------------------------------- enable
* One inverter makes en_n here, so that en held low by a controller in reset
* can never leave the NMOS and PMOS switches in opposite states.
XM20  en_n    en      vss     vss  sg13_hv_nmos w=2u   l=0.45u ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   ; a few ns into every en_n gate
XM21  en_n    en      vdd     vdd  sg13_hv_pmos w=4u   l=0.4u  ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u

* ---------------------------------------------------------------- power-down
XM22  vbn     en_n    vss     vss  sg13_hv_nmos w=1u   l=0.45u ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   ; core and sinks off
XM23  vbp     en      vdd     vdd  sg13_hv_pmos w=1u   l=0.4u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   ; every PMOS source off
XM24  nsup    en_n    vdd     vdd  sg13_hv_pmos w=1u   l=0.4u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   ; XM5 needs well under 1 uA
XM25  nstart  en_n    vss     vss  sg13_hv_nmos w=1u   l=0.45u ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   ; injector off
XM26  ndiv    en_n    vdd     vdd  sg13_hv_pmos w=10u  l=0.4u  ng=2  as=3.4p   ad=3.4p   ps=21.36u pd=21.36u  ; 0.5k in 640k, vcm_ref 1.3 mV low
XM27  vcm_lo  en_n    vss     vss  sg13_hv_nmos w=1u   l=0.45u ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   ; rf gates off
XM28  vcm_hi  en_n    vss     vss  sg13_hv_nmos w=1u   l=0.45u ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   ; quad gates off

* ---------------------------------------------------------------- clamp release
* The converters' coupling nodes stay clamped to their bias lines until ndly
* crosses the first inverter, 1.5 us after en rises at tt. rel_n must fall
* before the excitation starts at 2 us.
XM29  ncharge en_n    vdd     vdd  sg13_hv_pmos w=1u   l=0.4u  ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   ; on while en is high
XR10  ncharge ndly    vss  rppd  w=0.5u l=480u b=0                                                           ; 250k
XC6   ndly    vss     cap_cmim w=80u l=80u                                                                        ; 9.6p, RC 2.4 us
XM30  ndly    en_n    vss     vss  sg13_hv_nmos w=1u   l=0.45u ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   ; reset while en is low
XM31  nrel1   ndly    vss     vss  sg13_hv_nmos w=1u   l=4u    ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   ; long, little shoot-through on the slow ramp
XM32  nrel1   ndly    vdd     vdd  sg13_hv_pmos w=2u   l=4u    ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XM33  nrel2   nrel1   vss     vss  sg13_hv_nmos w=1u   l=0.45u ng=1  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   ; sharpens the edge
XM34  nrel2   nrel1   vdd     vdd  sg13_hv_pmos w=2u   l=0.4u  ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XM35  rel_n   nrel2   vss     vss  sg13_hv_nmos w=2u   l=0.45u ng=1  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   ; into 16 clamp gates
XM36  rel_n   nrel2   vdd     vdd  sg13_hv_pmos w=4u   l=0.4u  ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u

* ---------------------------------------------------------------- vcm_hi boost
* While the converters are clamped, vcm_hi also charges their four LO
* coupling capacitors, and the 4 Iu leg alone would leave it 0.11 V short at
* the earliest release (ff, 85 C, 3.0 V, bcs). A second replica leg of 10 Iu
* joins it until the release, so vcm_hi settles three times as fast and the
* LO nodes are released at their bias. The leg is a replica at the same
* current density, ten quad devices over two of XR9's five strips, so it
* holds vcm_hi at its own level and leaves it there when it goes. A PMOS
* alone joins it, on rel, which stays high in every operating point with en
* high, so the leg keeps out of the testbenches' operating points (BAMIR
* design failures, item 8.11). Its gate leaves vbp at nrel2 and goes to vdd
* at rel_b, after the leg has left vcm_hi at rel, so neither vbp nor vcm_hi
* is kicked and no node floats.
XM37  nb      nbg     vdd     vdd  sg13_hv_pmos w=80u  l=2u   ng=10  as=27.2p  ad=27.2p  ps=166.8u  pd=166.8u   ; 10 Iu, five XM10 halves
XM38  nbg     nrel2   vbp     vdd  sg13_hv_pmos w=2u   l=0.4u  ng=1   as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u    ; vbp to the leg's gate while clamped
XM39  nbg     rel_b   vdd     vdd  sg13_hv_pmos w=2u   l=0.4u  ng=1   as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u    ; leg off once disconnected
XM40  nb      nb      nboost  vss  sg13_hv_nmos w=1000u l=1u   ng=200 as=340p   ad=340p   ps=2136u   pd=2136u    ; ten quad devices
XR12  nboost  vss     vss  rppd w=4u l=90u b=0                                                                 ; 0.4 XR9, two of its strips
XM41  nb      rel     vss     vss  sg13_hv_nmos w=1u   l=2u    ng=1   as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u    ; diode held off once released, slow beside XM42
XM42  nb      rel     vcm_hi  vdd  sg13_hv_pmos w=10u  l=0.4u  ng=2   as=3.4p   ad=3.4p   ps=21.36u  pd=21.36u   ; joins vcm_hi while clamped, 1.5 V of gate drive
XM43  rel     rel_n   vss     vss  sg13_hv_nmos w=1u   l=0.45u ng=1   as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u    ; rel, one stage after rel_n
XM44  rel     rel_n   vdd     vdd  sg13_hv_pmos w=2u   l=0.4u  ng=1   as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
XM45  rel_b   rel     vss     vss  sg13_hv_nmos w=1u   l=0.45u ng=1   as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u    ; rel_b, one stage after rel
XM46  rel_b   rel     vdd     vdd  sg13_hv_pmos w=2u   l=0.4u  ng=1   as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u

.ends bamir_ref
