BAMIR mode testbench, a reading after en or pol moved
* ============================================================================
* mode_sequence.sp  reading 3 us after the excitation follows a wake-up
* ============================================================================
.include cells/bamir_mfb.spice
.include cells/bamir_top.spice
.include benches/bench_top.spice
* A pivot tolerance of 1e-18 spares the extracted core a singular first
* Newton step and gmin stepping (BAMIR design failures, item 8.10).
.option method=trap reltol=1e-4 pivtol=1e-18

* case 1: pol and pol_n swap at 1 us while en is low, en rises at 3 us and
*         the excitation starts at 5 us, read at 8 us.
* case 2: en rises at 0, the excitation starts at 2 us and runs on, en falls
*         at 4 us and rises again at 6 us, read at 11 us.
* Each reading is held against the mean of the last 0.5 us of a run that goes
* on 8 us past the reading's excitation start.
.param wake_at    = {case == 1 ? 3u : 1n}
.param flip_at    = {case == 1 ? 1u : 1}
.param delay_at   = {case == 1 ? 5u : 2u}
.param fall_at    = {case == 1 ? 1 : 4u}
.param rise_at    = {case == 1 ? 2 : 6u}
.param read_at    = {case == 1 ? 8u : 11u}
.param stop_at    = {case == 1 ? 13u : 16u}
Vdd   vdd   0 {vdd}
Vread nread 0 dc {read_at}
Vstop nstop 0 dc {stop_at}
X1    vdd 0 vdc1p vdc1n vdc2p vdc2n bamir_bench rtx=20 en_start=0 enable=1 wake={wake_at}
+     delay={delay_at} flip={flip_at} fall={fall_at} rise={rise_at}
.tran 0.5n {stop_at} 0 0.5n

.control
save v(vdc1p) v(vdc1n) v(vdc2p) v(vdc2n) v(nread) v(nstop)
* Newton, gmin and source stepping, then a transient from a supply ramp
optran 1 1 1 10n 3u 1u
run
let last = length(time) - 1
let read = v(nread)[0]
let stop = v(nstop)[0]
if abs(time[last] - stop) > 1n
  echo "mode_sequence: run stopped at $&time[last]"
  quit 1
end
let d1 = v(vdc1p) - v(vdc1n)
let d2 = v(vdc2p) - v(vdc2n)
let from = stop - 0.5u
let final1 = 1e30
let final2 = 1e30
let at1 = 1e30
let at2 = 1e30
meas tran final1 avg d1 from=$&from to=$&stop
meas tran final2 avg d2 from=$&from to=$&stop
meas tran at1 find d1 at=$&read
meas tran at2 find d2 at=$&read
if abs(final1) > 1e29 or abs(final2) > 1e29 or abs(at1) > 1e29 or abs(at2) > 1e29
  echo "mode_sequence: a measure was not found"
  quit 1
end
if abs(final1) < 1e-3 or abs(final2) < 1e-3
  echo "mode_sequence: an output carries no signal"
  quit 1
end
let e1 = abs(at1 - final1)/abs(final1)*100
let e2 = abs(at2 - final2)/abs(final2)*100
let worst = e1
if e2 > e1
  let worst = e2
end
echo "vdc1_read = $&at1"
echo "vdc2_read = $&at2"
echo "error_pct = $&worst"
quit 0
.endc
.end
