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
XM8   vcm_lo  vbp     vdd     vdd  sg13_hv_pmos w=8u  l=2u   ng=1 as=2.72p  ad=2.72p  ps=16.68u pd=16.68u  ; unit PMOS, Iu
XM9   vcm_lo  vcm_lo  ntail   vss  sg13_hv_nmos w=5u  l=2u   ng=2 as=1.7p   ad=1.7p   ps=11.36u pd=11.36u  ; rf gate, Vov 0.35 V
XR8   ntail   vss     vss  rppd  w=1u l=98u b=0                                                            ; tail sink Vds, 0.35 V
XC4   vcm_lo  vss     cap_cmim w=45u l=45u

* ---------------------------------------------------------------- vcm_hi replica
XM10  vcm_hi  vbp     vdd     vdd  sg13_hv_pmos w=8u  l=2u   ng=1 as=2.72p  ad=2.72p  ps=16.68u pd=16.68u  ; unit PMOS, Iu
XR9   vcm_hi  nquad   vss  rppd  w=1u l=36u b=0                                                            ; margin, 0.13 V
XM11  nquad   nquad   nrf     vss  sg13_hv_nmos w=80u l=1u   ng=16 as=27.2p ad=27.2p ps=170.88u pd=170.88u ; quad, gm/ID 21
XM12  nrf     nrf     vss     vss  sg13_hv_nmos w=2u  l=2u   ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   ; level under the quad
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
