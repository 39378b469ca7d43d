BAMIR mode testbench, en held low through a supply ramp
* ============================================================================
* mode_ramp.sp  supply ramp with en low, current and reference afterwards
* ============================================================================
.include cells/bamir_mfb.spice
.include cells/bamir_top.spice
.include benches/bench_top.spice
* A pivot tolerance of 1e-18 spares the extracted core a singular first
* Newton step and gmin stepping (BAMIR design failures, item 8.10).
.option method=trap reltol=1e-4 pivtol=1e-18

* The ramp starts from zero, so the transient runs from uic with every node
* at zero, as a real power-on does.
Vdd  vdd 0 pwl(0 0 {ramp} {vdd})
Vstop nstop 0 dc {ramp+10u}
.tran 10n {ramp+10u} 0 100n uic
X1   vdd 0 vdc1p vdc1n vdc2p vdc2n bamir_bench rtx=20 excite=0 en_start=0 enable=0

.control
save i(vdd) v(x1.xtop.vbn) v(x1.xtop.vbp) v(nstop)
run
let last = length(time) - 1
let stop = v(nstop)[0]
if abs(time[last] - stop) > 1n
  echo "mode_ramp: run stopped at $&time[last]"
  quit 1
end
let from = stop - 2u
let asleep = 1e30
meas tran asleep avg i(vdd) from=$&from to=$&stop
if abs(asleep) > 1e29
  echo "mode_ramp: current not measured"
  quit 1
end
let peak_vbn = 1e30
meas tran peak_vbn max v(x1.xtop.vbn) from=0 to=$&stop
let asleep_na = -asleep*1e9
echo "vbn_peak = $&peak_vbn"
echo "sleep_current_na = $&asleep_na"
quit 0
.endc
.end
