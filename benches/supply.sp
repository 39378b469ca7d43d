BAMIR supply testbench, idle current with the excitation on
* ============================================================================
* supply.sp  supply current of the whole readout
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
save i(vdd)
tran 0.5n 1.5u 0 0.5n
let last = length(time) - 1
if abs(time[last] - 1.5u) > 1n
  echo "supply: run stopped at $&time[last]"
  quit 1
end
let idd_avg = 1e30
meas tran idd_avg avg i(vdd) from=0.5u to=1.5u
if abs(idd_avg) > 1e29
  echo "supply: average not found"
  quit 1
end
let idd = -idd_avg*1e3
echo "idd_ma = $&idd"
quit 0
.endc
.end
