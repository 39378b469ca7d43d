BAMIR resonator check, drive level and Vin/Vout at a set C_TX
* ============================================================================
* resonator.sp  resonator reactance on the ideal readout, testbench tests only
* ============================================================================
.include benches/bench_top.spice

Vdd  vdd 0 {vdd}
X1   vdd 0 vdc1p vdc1n vdc2p vdc2n bamir_bench rtx=20 ctx={ctx}
X2   vdd 0 dfl1p dfl1n dfl2p dfl2n bamir_bench rtx=20

.control
save v(x1.vin) v(x1.vout) v(x2.vin) v(x2.vout)

* ---------------------------------------------------------------- Vin / Vout
alter @v.x1.vsrc[acmag] = 1
alter @v.x2.vsrc[acmag] = 1
ac lin 1 30meg 30meg
let ratio = v(x1.vin)/v(x1.vout)
let ratio_real = real(ratio)
let ratio_imag = imag(ratio)
let default_imag = imag(v(x2.vin)/v(x2.vout))
echo "ratio_real = $&ratio_real"
echo "ratio_imag = $&ratio_imag"
echo "default_imag = $&default_imag"

* ---------------------------------------------------------------- drive level
tran 0.25n 2u 0 0.25n
let vin_peak = 1e30
meas tran vin_peak max v(x1.vin) from=1.5u to=2u
if abs(vin_peak) > 1e29
  echo "resonator: drive level not found"
  quit 1
end
echo "vin_peak = $&vin_peak"
quit 0
.endc
.end
