BAMIR mode testbench, en rising and falling around one reading
* ============================================================================
* mode_enable.sp  wake-up, reading, then sleep current after en falls
* ============================================================================
.include cells/bamir_mfb.spice
.include cells/bamir_top.spice
.include benches/bench_top.spice
* A pivot tolerance of 1e-18 spares the extracted core a singular first
* Newton step and gmin stepping (BAMIR design failures, item 8.10).
.option method=trap reltol=1e-4 pivtol=1e-18

Vdd  vdd 0 {vdd}
X1   vdd 0 vdc1p vdc1n vdc2p vdc2n bamir_bench rtx=20 en_start=0 enable=1 delay=2u fall=6u

.control
save v(vdc1p) v(vdc1n) v(vdc2p) v(vdc2n) i(vdd) v(x1.xtop.vbn)
* Newton, gmin and source stepping, then a transient from a supply ramp
optran 1 1 1 10n 3u 1u
tran 0.5n 10u 0 0.5n
let last = length(time) - 1
if abs(time[last] - 10u) > 1n
  echo "mode_enable: run stopped at $&time[last]"
  quit 1
end
let d1 = v(vdc1p) - v(vdc1n)
let d2 = v(vdc2p) - v(vdc2n)
let at1 = 1e30
let at2 = 1e30
let asleep = 1e30
meas tran at1 find d1 at=5u
meas tran at2 find d2 at=5u
meas tran asleep avg i(vdd) from=9u to=10u
if abs(at1) > 1e29 or abs(at2) > 1e29 or abs(asleep) > 1e29
  echo "mode_enable: a measure was not found"
  quit 1
end
let asleep_na = -asleep*1e9
let vbn_end = v(x1.xtop.vbn)[last]
echo "vdc1_5us = $&at1"
echo "vdc2_5us = $&at2"
echo "vbn_asleep = $&vbn_end"
echo "sleep_current_na = $&asleep_na"
quit 0
.endc
.end
