BAMIR model block run, multiplier conversion at given drive amplitudes
* ============================================================================
* model_multiplier.sp  multiplier outputs with Vin and Vout driven apart
* ============================================================================
.include header.spice
.include netlist.spice
.include params.spice
.include cells/bamir_top.spice
* A pivot tolerance of 1e-18 spares the extracted core a singular first
* Newton step and gmin stepping (BAMIR design failures, item 8.10).
.option method=trap reltol=1e-4 pivtol=1e-18

* ---------------------------------------------------------------- drive
* Vin and Vout come from two sources through 50 ohm each, so their amplitude
* and phase can be set apart. The Vout sine is delayed rather than phase
* shifted, so both start from zero and no step reaches the converters'
* coupling capacitors.
Vdd    vdd      0      {vdd}
Vsin   src_in   0      SIN(0 {emf_in} {freq} 0)
Rsin   src_in   vin    50
Vsout  src_out  0      SIN(0 {emf_out} {freq} {delay_out})
Rsout  src_out  vout   50

Vpol   pol_drive   0   {vdd*polarity}
Vpoln  poln_drive  0   {vdd*(1-polarity)}
Rpol   pol_drive   pol    1k
Rpoln  poln_drive  pol_n  1k

* ---------------------------------------------------------------- readout and loads
Xtop   vdd 0 vin vout pol pol_n vdd vdc1p vdc1n vdc2p vdc2n bamir_top

* en is tied high, so en_n and rel_n start low: this spares the operating
* point the gmin stepping through the enable inverter.
.nodeset v(xtop.en_n)=0 v(xtop.rel_n)=0
Cl1p   vdc1p 0 10p
Cl1n   vdc1n 0 10p
Cl2p   vdc2p 0 10p
Cl2n   vdc2n 0 10p

.control
set wr_singlescale
set wr_vecnames
set noaskquit
save v(vin) v(vout) v(xtop.xcore.mix1p) v(xtop.xcore.mix1n) v(xtop.xcore.mix2p) v(xtop.xcore.mix2n)
tran 0.5n $&tstop 0 0.5n
let last = length(time) - 1
if abs(time[last] - tstop) > 1n
  echo "multiplier: run stopped at $&time[last]"
  quit 1
end
echo "multiplier_points = $&last"

* The record is resampled onto a fixed step for the Fourier sums.
linearize v(vin) v(vout) v(xtop.xcore.mix1p) v(xtop.xcore.mix1n) v(xtop.xcore.mix2p) v(xtop.xcore.mix2n)
let vin = v(vin)
let vout = v(vout)
let mix1 = v(xtop.xcore.mix1p) - v(xtop.xcore.mix1n)
let mix2 = v(xtop.xcore.mix2p) - v(xtop.xcore.mix2n)
wrdata multiplier.txt vin vout mix1 mix2
quit 0
.endc
.end
