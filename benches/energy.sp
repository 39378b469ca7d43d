BAMIR energy testbench, wake-up and both polarities of one reading
* ============================================================================
* energy.sp  supply charge from en rising to the second reading
* ============================================================================
.include cells/bamir_mfb.spice
.include cells/bamir_top.spice
.include benches/bench_top.spice
* A pivot tolerance of 1e-18 spares the extracted core a singular first
* Newton step and gmin stepping (BAMIR design failures, item 8.10).
.option method=trap reltol=1e-4 pivtol=1e-18

* en rises at 0, the excitation starts at 2 us, the first polarity is read
* at 5 us, pol and pol_n swap there and the second polarity is read at 8 us.
Vdd  vdd 0 {vdd}
X1   vdd 0 vdc1p vdc1n vdc2p vdc2n bamir_bench rtx=20 en_start=0 enable=1 delay=2u flip=5u

.control
save v(vdc1p) v(vdc1n) v(vdc2p) v(vdc2n) v(vdd) i(vdd)
* Newton, gmin and source stepping, then a transient from a supply ramp
optran 1 1 1 10n 3u 1u
tran 0.5n 8u 0 0.5n
let last = length(time) - 1
if abs(time[last] - 8u) > 1n
  echo "energy: run stopped at $&time[last]"
  quit 1
end

* ---------------------------------------------------------------- energy
let idd_avg = 1e30
meas tran idd_avg avg i(vdd) from=0 to=8u
if abs(idd_avg) > 1e29
  echo "energy: supply current not measured"
  quit 1
end
let supply = v(vdd)[last]
let energy_nj = -idd_avg*8u*supply*1e9
let idd_ma = -idd_avg*1e3
echo "idd_average_ma = $&idd_ma"
echo "energy_nj = $&energy_nj"

* ---------------------------------------------------------------- readings
let d1 = v(vdc1p) - v(vdc1n)
let d2 = v(vdc2p) - v(vdc2n)
let straight1 = 1e30
let straight2 = 1e30
meas tran straight1 find d1 at=5u
meas tran straight2 find d2 at=5u
if abs(straight1) > 1e29 or abs(straight2) > 1e29
  echo "energy: a first reading was not found"
  quit 1
end
let reversed1 = d1[last]
let reversed2 = d2[last]
echo "vdc1_straight = $&straight1"
echo "vdc2_straight = $&straight2"
echo "vdc1_reversed = $&reversed1"
echo "vdc2_reversed = $&reversed2"

* ---------------------------------------------------------------- curves
* A 5 ns grid in a plot of its own keeps the file small.
let idd = -i(vdd)*1e3
set tranrun = $curplot
setplot new
compose time start=0 stop=8u lin=1601
setscale time
let vdc1 = interpolate({$tranrun}.d1)
let vdc2 = interpolate({$tranrun}.d2)
let idd_ma = interpolate({$tranrun}.idd)
set wr_singlescale
set wr_vecnames
wrdata energy.txt vdc1 vdc2 idd_ma
quit 0
.endc
.end
