* ============================================================================
* bamir_ref.spice  constant-gm reference and bias lines
* ============================================================================
.subckt bamir_ref vdd vss vbn vbp vcm_lo vcm_hi vcm_ref

* ---------------------------------------------------------------- core
XM1   vbn     vbn     vss     vss  sg13_hv_nmos w=2u  l=2u   ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   ; unit NMOS diode, Iu
XM2   vbp     vbn     ncore   vss  sg13_hv_nmos w=8u  l=2u   ng=4 as=2.72p  ad=2.72p  ps=18.72u pd=18.72u  ; K = 4 against XM1
XM3   vbp     vbp     vdd     vdd  sg13_hv_pmos w=8u  l=2u   ng=1 as=2.72p  ad=2.72p  ps=16.68u pd=16.68u  ; unit PMOS diode, Iu
XM4   vbn     vbp     vdd     vdd  sg13_hv_pmos w=8u  l=2u   ng=1 as=2.72p  ad=2.72p  ps=16.68u pd=16.68u  ; unit PMOS, Iu into XM1
* Iu is set to 13.8 uA at tt, because rppd spread and temperature move it from
* 10.4 uA at slow_cold to 19.3 uA at fast_hot.
XR1   ncore   vss     vss  rppd  w=1u l=60u b=0

* ---------------------------------------------------------------- gate line decoupling
XC1   vbn     vss     cap_cmim w=36u l=36u
XC2   vdd     vbp     cap_cmim w=36u l=36u

* ---------------------------------------------------------------- start-up
XM5   nstart  vbn     vdd     vdd  sg13_hv_pmos w=1u  l=100u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   ; weak pull-up, below 1 uA
XM6   nstart  vbn     vss     vss  sg13_hv_nmos w=2u  l=2u   ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   ; unit sink, overrides XM5
XM7   vbp     nstart  vss     vss  sg13_hv_nmos w=2u  l=2u   ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   ; injector, off once running

* ---------------------------------------------------------------- vcm_ref divider
XR2   vdd     ntop    vss  rppd  w=1u l=100u b=0
XR3   ntop    nmid    vss  rppd  w=1u l=100u b=0
XR4   nmid    vcm_ref vss  rppd  w=1u l=100u b=0
XR5   vcm_ref nlow    vss  rppd  w=1u l=100u b=0
XR6   nlow    nbot    vss  rppd  w=1u l=100u b=0
XR7   nbot    vss     vss  rppd  w=1u l=100u b=0
XC3   vcm_ref vss     cap_cmim w=36u l=36u

* ---------------------------------------------------------------- vcm_lo replica
* One rf device of bamir_mixer at Iu over one of its source resistors, so the
* multiplier's rf pairs carry 2 Iu a side.
XM8   vcm_lo  vbp     vdd     vdd  sg13_hv_pmos w=8u   l=2u   ng=1  as=2.72p  ad=2.72p  ps=16.68u pd=16.68u  ; unit PMOS, Iu
XM9   vcm_lo  vcm_lo  ntail   vss  sg13_hv_nmos w=24u  l=0.5u ng=4  as=8.16p  ad=8.16p  ps=50.72u pd=50.72u  ; half an rf device
XR8   ntail   vss     vss  rppd  w=1u l=110u b=0                                                             ; source resistor unit, 0.37 V
XC4   vcm_lo  vss     cap_cmim w=45u l=45u

* ---------------------------------------------------------------- vcm_hi replica
* A quad device over 0.8 V, so the quad sources sit 0.45 V above the rf
* sources and the rf pair stays 0.3 V out of triode.
XM10  vcm_hi  vbp     vdd     vdd  sg13_hv_pmos w=8u   l=2u   ng=1  as=2.72p  ad=2.72p  ps=16.68u pd=16.68u  ; unit PMOS, Iu
XM11  vcm_hi  vcm_hi  nquad   vss  sg13_hv_nmos w=100u l=1u   ng=20 as=34p    ad=34p    ps=213.6u pd=213.6u  ; quad device
XR9   nquad   vss     vss  rppd  w=1u l=225u b=0                                                             ; quad source level
XC5   vcm_hi  vss     cap_cmim w=45u l=45u

* ---------------------------------------------------------------- wire load
Cw1   vbn     vss     20f
Cw2   vbp     vss     20f
Cw3   vcm_lo  vss     15f
Cw4   vcm_hi  vss     15f
Cw5   vcm_ref vss     10f
Cw6   ncore   vss     3f
Cw7   nstart  vss     3f

.ends bamir_ref
