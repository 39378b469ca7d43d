* ============================================================================
* bamir_ota.spice  two-stage Miller OTA with CMFB
* ============================================================================
.subckt bamir_ota vdd vss inp inn outp outn cmp cmn vcm_ref vbn vbp en en_n

* ---------------------------------------------------------------- input stage
XM0   tail  vbp     vdd   vdd  sg13_hv_pmos w=48u l=2u   ng=6  as=16.32p ad=16.32p ps=100.08u pd=100.08u ; tail, 6 Iu
XM1   d1    inp     tail  vdd  sg13_hv_pmos w=80u l=1u   ng=8  as=27.2p  ad=27.2p  ps=165.44u pd=165.44u ; gm/ID 11, 30 uA, L=1u for gain
XM2   d2    inn     tail  vdd  sg13_hv_pmos w=80u l=1u   ng=8  as=27.2p  ad=27.2p  ps=165.44u pd=165.44u ; gm/ID 11, 30 uA, L=1u for gain
XM3   d1    vbn     vss   vss  sg13_hv_nmos w=2u  l=2u   ng=1  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u   ; fixed load, 1 Iu
XM4   d2    vbn     vss   vss  sg13_hv_nmos w=2u  l=2u   ng=1  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u   ; fixed load, 1 Iu
XM5   d1    vcmc    vss   vss  sg13_hv_nmos w=4u  l=2u   ng=2  as=1.36p  ad=1.36p  ps=9.36u   pd=9.36u   ; CMFB load, 2 Iu at balance
XM6   d2    vcmc    vss   vss  sg13_hv_nmos w=4u  l=2u   ng=2  as=1.36p  ad=1.36p  ps=9.36u   pd=9.36u   ; CMFB load, 2 Iu at balance

* ---------------------------------------------------------------- output stage
XM7   outp  d1      vss   vss  sg13_hv_nmos w=40u l=0.6u ng=8  as=13.6p  ad=13.6p  ps=85.44u  pd=85.44u  ; gm/ID 10, 120 uA, short L for the second pole
XM8   outn  d2      vss   vss  sg13_hv_nmos w=40u l=0.6u ng=8  as=13.6p  ad=13.6p  ps=85.44u  pd=85.44u  ; gm/ID 10, 120 uA
XM9   outp  vbp     vdd   vdd  sg13_hv_pmos w=96u l=2u   ng=12 as=32.64p ad=32.64p ps=200.16u pd=200.16u ; source, 12 Iu
XM10  outn  vbp     vdd   vdd  sg13_hv_pmos w=96u l=2u   ng=12 as=32.64p ad=32.64p ps=200.16u pd=200.16u ; source, 12 Iu

* ---------------------------------------------------------------- Miller compensation
XRZ1  d1    z1      vss   rppd w=2u l=11u b=0                ; 1.45k, zero near the second pole
XRZ2  d2    z2      vss   rppd w=2u l=11u b=0
XCC1  z1    outp    cap_cmim w=25.8u l=25.8u                 ; 1.0p, ugbw 26 MHz with 20p beyond Riso
XCC2  z2    outn    cap_cmim w=25.8u l=25.8u

* ---------------------------------------------------------------- CM sense
* The bypass capacitors carry the CMFB loop above a few MHz. Without them the
* 75k sense source and the error-amplifier gate put a pole close to the CMFB
* crossover.
XRS1  cmp   vsen    vss   rppd w=1u l=580u b=0               ; 150k, light load on the outputs
XRS2  cmn   vsen    vss   rppd w=1u l=580u b=0
XCS1  cmp   vsen    cap_cmim w=18.3u l=18.3u                 ; 0.5p
XCS2  cmn   vsen    cap_cmim w=18.3u l=18.3u

* ---------------------------------------------------------------- CM error amplifier
XM11  etail vbp     vdd   vdd  sg13_hv_pmos w=16u l=2u   ng=2  as=5.44p  ad=5.44p  ps=33.36u  pd=33.36u  ; tail, 2 Iu
XM12  vcmc  vsen    etail vdd  sg13_hv_pmos w=20u l=1u   ng=2  as=6.8p   ad=6.8p   ps=41.36u  pd=41.36u  ; gm/ID 10, 10 uA
XM13  erefd vcm_ref etail vdd  sg13_hv_pmos w=20u l=1u   ng=2  as=6.8p   ad=6.8p   ps=41.36u  pd=41.36u  ; gm/ID 10, 10 uA
XM14  vcmc  vcmc    vss   vss  sg13_hv_nmos w=2u  l=2u   ng=1  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u   ; mirror into XM5 and XM6
XM15  erefd erefd   vss   vss  sg13_hv_nmos w=2u  l=2u   ng=1  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u   ; matches XM14 drain

* ---------------------------------------------------------------- power-down
* With en low both first-stage drains go to vdd, so XM7 and XM8 hold the
* outputs at vss and the filter network carries no current.
XM16  d1    en      vdd   vdd  sg13_hv_pmos w=1u  l=0.4u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u   ; holds a node with no current, smallest
XM17  d2    en      vdd   vdd  sg13_hv_pmos w=1u  l=0.4u ng=1  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u
XM18  vcmc  en_n    vss   vss  sg13_hv_nmos w=1u  l=0.45u ng=1 as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u   ; CMFB loads off

.ends bamir_ota
