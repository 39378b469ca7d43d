BAMIR wake testbench, filter settling and LO balance after en rises
* ============================================================================
* wake.sp  wake-up, excitation 2 us after en rises
* ============================================================================
.include cells/bamir_mfb.spice
.include cells/bamir_top.spice
.include benches/bench_top.spice
* A pivot tolerance of 1e-18 spares the extracted core a singular first
* Newton step and gmin stepping (BAMIR design failures, item 8.10).
.option method=trap reltol=1e-4 pivtol=1e-18

Vdd  vdd 0 {vdd}
X1   vdd 0 vdc1p vdc1n vdc2p vdc2n bamir_bench rtx=20 en_start=0 enable=1 delay=2u

.control
save v(vdd) v(vdc1p) v(vdc1n) v(vdc2p) v(vdc2n) v(x1.xtop.rel_n) v(x1.xtop.xs2d_out.lo_pos) v(x1.xtop.xs2d_out.lo_neg)
* Newton, gmin and source stepping, then a transient from a supply ramp
optran 1 1 1 10n 3u 1u
* A 1 ns step reads the settling error within 0.001% and the LO balance
* within 0.015 mV of a 0.5 ns step at tt, slow_cold and fast_hot, in half
* the time; the resonator's amplitude moves by 0.2%, alike at 5 us and at
* the final value.
tran 0.5n 22u 0 1n
let last = length(time) - 1
if abs(time[last] - 22u) > 1n
  echo "wake: run stopped at $&time[last]"
  quit 1
end

* ---------------------------------------------------------------- clamp release
let release = 1e30
let half = v(vdd)[last]/2
meas tran release when v(x1.xtop.rel_n)=$&half fall=1
if release > 1e29
  echo "wake: the clamps were never released"
  quit 1
end

* ---------------------------------------------------------------- settling
* The final value is the mean over the last 0.5 us, a whole number of 2f
* periods, 20 us after the excitation starts, where the outputs have stopped
* moving: the LO common mode relaxes through its 1 Mohm bias resistors with
* about 3 us.
let d1 = v(vdc1p) - v(vdc1n)
let d2 = v(vdc2p) - v(vdc2n)
let final1 = 1e30
let final2 = 1e30
let at1 = 1e30
let at2 = 1e30
meas tran final1 avg d1 from=21.5u to=22u
meas tran final2 avg d2 from=21.5u to=22u
meas tran at1 find d1 at=5u
meas tran at2 find d2 at=5u
if abs(final1) > 1e29 or abs(final2) > 1e29 or abs(at1) > 1e29 or abs(at2) > 1e29
  echo "wake: a settling measure was not found"
  quit 1
end
if abs(final1) < 1e-3 or abs(final2) < 1e-3
  echo "wake: an output carries no signal"
  quit 1
end
let e1 = abs(at1 - final1)/abs(final1)*100
let e2 = abs(at2 - final2)/abs(final2)*100

* ---------------------------------------------------------------- LO balance
* Each DC difference is the mean over six LO periods (200 ns) before the
* reading time.
let lo_diff = v(x1.xtop.xs2d_out.lo_pos) - v(x1.xtop.xs2d_out.lo_neg)
let balance5 = 1e30
let balance8 = 1e30
meas tran balance5 avg lo_diff from=4.8u to=5u
meas tran balance8 avg lo_diff from=7.8u to=8u
if abs(balance5) > 1e29 or abs(balance8) > 1e29
  echo "wake: an LO balance measure was not found"
  quit 1
end

let release_us = release*1e6
let worst_error = e1
if e2 > e1
  let worst_error = e2
end
let balance5_mv = balance5*1e3
let balance8_mv = balance8*1e3
let worst_balance = abs(balance5_mv)
if abs(balance8_mv) > worst_balance
  let worst_balance = abs(balance8_mv)
end
echo "release_us = $&release_us"
echo "vdc1_final = $&final1"
echo "vdc2_final = $&final2"
echo "error1_pct = $&e1"
echo "error2_pct = $&e2"
echo "error_pct = $&worst_error"
echo "lo_balance_5us_mv = $&balance5_mv"
echo "lo_balance_8us_mv = $&balance8_mv"
echo "lo_balance_mv = $&worst_balance"
quit 0
.endc
.end
