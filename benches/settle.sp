BAMIR settle testbench, both filter outputs at 3 us against their final value
* ============================================================================
* settle.sp  filter settling after the excitation starts
* ============================================================================
.include cells/bamir_mfb.spice
.include cells/bamir_top.spice
.include benches/bench_top.spice
* A pivot tolerance of 1e-18 spares the extracted core a singular first
* Newton step and gmin stepping (BAMIR design failures, item 8.10).
.option method=trap reltol=1e-4 pivtol=1e-18

Vdd  vdd 0 {vdd}
X1   vdd 0 vdc1p vdc1n vdc2p vdc2n bamir_bench rtx=20

.control
save v(vdc1p) v(vdc1n) v(vdc2p) v(vdc2n)
tran 0.5n 8u 0 0.5n
let last = length(time) - 1
if abs(time[last] - 8u) > 1n
  echo "settle: run stopped at $&time[last]"
  quit 1
end
let d1 = v(vdc1p) - v(vdc1n)
let d2 = v(vdc2p) - v(vdc2n)

* ---------------------------------------------------------------- final value
* The final value is the mean over the last 0.5 us, a whole number of 2f periods.
let final1 = 1e30
let final2 = 1e30
let at1 = 1e30
let at2 = 1e30
meas tran final1 avg d1 from=7.5u to=8u
meas tran final2 avg d2 from=7.5u to=8u
meas tran at1 find d1 at=3u
meas tran at2 find d2 at=3u
if abs(final1) > 1e29 or abs(final2) > 1e29 or abs(at1) > 1e29 or abs(at2) > 1e29
  echo "settle: a measure was not found"
  quit 1
end
if abs(final1) < 1e-3 or abs(final2) < 1e-3
  echo "settle: an output carries no signal"
  quit 1
end

* ---------------------------------------------------------------- error at 3 us
let e1 = abs(at1 - final1)/abs(final1)*100
let e2 = abs(at2 - final2)/abs(final2)*100
let worst = e1
if e2 > e1
  let worst = e2
end
echo "vdc1_final = $&final1"
echo "vdc2_final = $&final2"
echo "error1_pct = $&e1"
echo "error2_pct = $&e2"
echo "error_pct = $&worst"

* ---------------------------------------------------------------- curves
* The outputs are written on a 5 ns grid in a plot of their own to keep the
* file small. The figures above come from the full-resolution run.
set tranrun = $curplot
setplot new
compose time start=0 stop=8u lin=1601
setscale time
let vdc1 = interpolate({$tranrun}.d1)
let vdc2 = interpolate({$tranrun}.d2)
set wr_singlescale
set wr_vecnames
wrdata settle.txt vdc1 vdc2
quit 0
.endc
.end
