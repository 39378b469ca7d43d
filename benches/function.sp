BAMIR function testbench, whole circuit at 20 ohm, both polarities
* ============================================================================
* function.sp  uncalibrated reading at 20 ohm
* ============================================================================
.include cells/bamir_mfb.spice
.include cells/bamir_top.spice
.include benches/bench_top.spice
* A pivot tolerance of 1e-18 spares the extracted core a singular first
* Newton step and gmin stepping (BAMIR design failures, item 8.10).
.option method=trap reltol=1e-4 pivtol=1e-18

.param polarity = 1
Vdd  vdd 0 {vdd}
X1   vdd 0 vdc1p vdc1n vdc2p vdc2n bamir_bench rtx=20 polarity={polarity}

.control
set wr_singlescale
save v(vdc1p) v(vdc1n) v(vdc2p) v(vdc2n)

* ---------------------------------------------------------------- straight
tran 0.5n 3u 0 0.5n
let last = length(time) - 1
if abs(time[last] - 3u) > 1n
  echo "function: straight run stopped at $&time[last]"
  quit 1
end
let d1 = v(vdc1p)[last] - v(vdc1n)[last]
let d2 = v(vdc2p)[last] - v(vdc2n)[last]
set s1 = "$&d1"
set s2 = "$&d2"

* ---------------------------------------------------------------- reversed
alterparam polarity = 0
reset
tran 0.5n 3u 0 0.5n
let last = length(time) - 1
if abs(time[last] - 3u) > 1n
  echo "function: reversed run stopped at $&time[last]"
  quit 1
end
let r1 = v(vdc1p)[last] - v(vdc1n)[last]
let r2 = v(vdc2p)[last] - v(vdc2n)[last]

* ---------------------------------------------------------------- reading
* Offsets cancel in the half-difference, so no excitation-off run is needed.
let sig1 = ($s1 - r1)/2
let sig2 = ($s2 - r2)/2
if abs(sig2) < 1e-4
  echo "function: channel 2 carries no signal ($&sig2 V)"
  quit 1
end
let ratio = sig1/sig2
let raw = (ratio - 1)*50
let rawerr = abs(raw - 20)/20*100
echo "vdc1_straight = $s1"
echo "vdc1_reversed = $&r1"
echo "vdc2_straight = $s2"
echo "vdc2_reversed = $&r2"
echo "ratio = $&ratio"
echo "raw_reading_ohm = $&raw"
echo "raw_error_pct = $&rawerr"
quit 0
.endc
.end
