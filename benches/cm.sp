BAMIR cm testbench, filter output common mode against its reference
* ============================================================================
* cm.sp  output common mode from 10 to 50 MHz
* ============================================================================
.include cells/bamir_mfb.spice
.include cells/bamir_top.spice
.include benches/bench_top.spice
* A pivot tolerance of 1e-18 spares the extracted core a singular first
* Newton step and gmin stepping (BAMIR design failures, item 8.10).
.option method=trap reltol=1e-4 pivtol=1e-18

Vdd  vdd 0 {vdd}
X1   vdd 0 vdc1p vdc1n vdc2p vdc2n bamir_bench rtx=20 freq={freq}

.control
save v(vdc1p) v(vdc1n) v(vdc2p) v(vdc2n) v(x1.xtop.vcm_ref)
tran 0.25n 3u 0 0.25n
let last = length(time) - 1
if abs(time[last] - 3u) > 1n
  echo "cm: run stopped at $&time[last]"
  quit 1
end
let cm1 = (v(vdc1p) + v(vdc1n))/2 - v(x1.xtop.vcm_ref)
let cm2 = (v(vdc2p) + v(vdc2n))/2 - v(x1.xtop.vcm_ref)

* ---------------------------------------------------------------- deviation
let high1 = 1e30
let low1 = 1e30
let high2 = 1e30
let low2 = 1e30
meas tran high1 max cm1
meas tran low1 min cm1
meas tran high2 max cm2
meas tran low2 min cm2
if abs(high1) > 1e29 or abs(low1) > 1e29 or abs(high2) > 1e29 or abs(low2) > 1e29
  echo "cm: a measure was not found"
  quit 1
end
let worst = abs(high1)
if abs(low1) > worst
  let worst = abs(low1)
end
if abs(high2) > worst
  let worst = abs(high2)
end
if abs(low2) > worst
  let worst = abs(low2)
end
let worst_mv = worst*1e3
echo "deviation_mv = $&worst_mv"
quit 0
.endc
.end
