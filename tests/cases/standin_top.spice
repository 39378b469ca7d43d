* ============================================================================
* standin_top.spice  ideal readout with known answers, testbench tests only
* ============================================================================

* Each channel is an ideal multiplier whose sign follows pol, plus an offset,
* then a first-order low-pass and a differential output around vdd/2. The
* supply draws a fixed current, as a resistor would, while en is high and
* standin_sleep while it is low. rel_n falls when en, delayed by a 1 us RC,
* crosses vdd/2, and the two LO nodes of xs2d_out differ by standin_lo_offset.
.param standin_gain1   = 1.0
.param standin_gain2   = 1.0
.param standin_offset1 = 0.010
.param standin_offset2 = -0.020
.param standin_tau     = 0.1u
.param standin_cm      = 0.010
.param standin_rsupply = 1.65k
.param standin_sleep   = 0
.param standin_lo_offset = 0.3m
.param standin_release = 1u

.subckt standin_lowpass in out vss
R1     in  a   1k
C1     a   vss 100p
E1     a1  vss a vss 1
R2     a1  b   1k
C2     b   vss 100p
E2     b1  vss b vss 1
R3     b1  c   1k
C3     c   vss 100p
E3     c1  vss c vss 1
R4     c1  out 1k
C4     out vss {standin_tau/1k}
.ends standin_lowpass

.subckt standin_lo vss
Vpos   lo_pos vss {1.6 + standin_lo_offset}
Vneg   lo_neg vss 1.6
.ends standin_lo

.subckt bamir_top vdd vss vin vout pol pol_n en vdc1p vdc1n vdc2p vdc2n
Bload  vdd vss I={v(en) > v(vdd)/2 ? v(vdd)/standin_rsupply : standin_sleep}
Rdelay en  endly 1k
Cdelay endly vss {standin_release/1k}
Brel   rel_n vss V={v(endly) > v(vdd)/2 ? 0 : v(vdd)}
* en_n, as the reference's inverter makes it, for bench_top's .nodeset.
Benn   en_n vss V={v(en) > v(vdd)/2 ? 0 : v(vdd)}
Xs2d_out vss standin_lo
Bref   vcm_ref vss V={v(vdd)/2}
Rref   vcm_ref vss 1meg

* ---------------------------------------------------------------- multipliers
Bmix1  m1 vss V={(v(en) > v(vdd)/2 ? 1 : 0)*standin_gain1*(v(pol) > v(pol_n) ? 1 : -1)*v(vin)*v(vout)*10 + standin_offset1}
Bmix2  m2 vss V={(v(en) > v(vdd)/2 ? 1 : 0)*standin_gain2*(v(pol) > v(pol_n) ? 1 : -1)*v(vout)*v(vout)*10 + standin_offset2}

* ---------------------------------------------------------------- low-pass
* Three fixed, buffered 0.1 us sections hold the 2f ripple below 0.002%, and the last
* section sets the settling time constant.
Xlp1   m1 f1 vss standin_lowpass
Xlp2   m2 f2 vss standin_lowpass

* ---------------------------------------------------------------- outputs
B1p    vdc1p vss V={v(vcm_ref) + standin_cm + v(f1)/2}
B1n    vdc1n vss V={v(vcm_ref) + standin_cm - v(f1)/2}
B2p    vdc2p vss V={v(vcm_ref) + standin_cm + v(f2)/2}
B2n    vdc2n vss V={v(vcm_ref) + standin_cm - v(f2)/2}
.ends bamir_top
