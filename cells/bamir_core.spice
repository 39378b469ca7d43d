* ============================================================================
* bamir_core.spice  drawn core of both readout channels
* ============================================================================
.include cells/bamir_mixer.spice
.include cells/bamir_ls.spice
.include cells/bamir_ota.spice
.include cells/bamir_lo_dummy.spice

.subckt bamir_core vdd vss vbn vbp vcm_ref lop lon lo1p lo1n rf1p rf1n rf2p rf2n ls1p ls1n ls2p ls2n
+ sum1p sum1n sum2p sum2n out1p out1n out2p out2n cm1p cm1n cm2p cm2n en en_n

* ---------------------------------------------------------------- channel 1
XMIX1 vdd vss rf1p rf1n lop lon mix1p mix1n vbp                        bamir_mixer
XLS1  vdd vss mix1p mix1n ls1p ls1n vbn en_n                           bamir_ls
XOTA1 vdd vss sum1p sum1n out1p out1n cm1p cm1n vcm_ref vbn vbp en en_n bamir_ota

* ---------------------------------------------------------------- channel 2
XMIX2 vdd vss rf2p rf2n lop lon mix2p mix2n vbp                        bamir_mixer
XLS2  vdd vss mix2p mix2n ls2p ls2n vbn en_n                           bamir_ls
XOTA2 vdd vss sum2p sum2n out2p out2n cm2p cm2n vcm_ref vbn vbp en en_n bamir_ota

* ---------------------------------------------------------------- LO dummy
* The Vin converter's LO load, drawn beside the quads it copies
XDUM  vdd vss lo1p lo1n vbn                                             bamir_lo_dummy

.ends bamir_core
