BAMIR block gains and channel phase at the excitation frequency
* ============================================================================
* gains.sp  converter gains and rf-to-LO phase
* ============================================================================
.include cells/bamir_mfb.spice
.include cells/bamir_top.spice
.include benches/bench_top.spice

Vdd  vdd 0 {vdd}
X1   vdd 0 vdc1p vdc1n vdc2p vdc2n bamir_bench rtx=20

* A pivot tolerance of 1e-18 spares the extracted core a singular first
* Newton step and gmin stepping (BAMIR design failures, item 8.10).
.option pivtol=1e-18

.control
* The source is a small-signal drive here, so the operating point is that of
* the excitation-off state and the multipliers' quads sit balanced.
alter @v.x1.vsrc[acmag] = 1
ac lin 1 30meg 30meg
let vin = v(x1.vin)
let vout = v(x1.vout)
let rf1 = v(x1.xtop.rf1p) - v(x1.xtop.rf1n)
let rf2 = v(x1.xtop.rf2p) - v(x1.xtop.rf2n)
let lo = v(x1.xtop.lop) - v(x1.xtop.lon)
let dummy = v(x1.xtop.lo1p) - v(x1.xtop.lo1n)
let rf1_gain = mag(rf1/vin)/2
let rf2_gain = mag(rf2/vout)/2
let lo_gain = mag(lo/vout)/2
let dummy_gain = mag(dummy/vin)/2

* ---------------------------------------------------------------- phase
* Channel 1 multiplies the Vin path by the Vout LO path, so what matters is
* the phase of each path against its own input.
let rf1_phase = 180/pi*cph(rf1/vin)
let rf2_phase = 180/pi*cph(rf2/vout)
let lo_phase = 180/pi*cph(lo/vout)
let path_phase_deg = rf1_phase - rf2_phase
if rf1_gain < 0.1 or rf2_gain < 0.1 or lo_gain < 0.1
  echo "gains: a converter output carries no signal"
  quit 1
end
echo "converter_rf_vin_gain = $&rf1_gain"
echo "converter_rf_vout_gain = $&rf2_gain"
echo "converter_lo_gain = $&lo_gain"
echo "converter_dummy_lo_gain = $&dummy_gain"
echo "rf_vin_phase_deg = $&rf1_phase"
echo "rf_vout_phase_deg = $&rf2_phase"
echo "lo_phase_deg = $&lo_phase"
echo "path_phase_deg = $&path_phase_deg"
quit 0
.endc
.end
