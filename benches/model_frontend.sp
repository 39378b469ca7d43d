BAMIR model block run, converters and offsets at rest
* ============================================================================
* model_frontend.sp  converter gains, phases, input admittance and offsets
* ============================================================================
.include header.spice
.include netlist.spice
.include params.spice
.include cells/bamir_top.spice
.include benches/bench_top.spice
* A pivot tolerance of 1e-18 spares the extracted core a singular first
* Newton step and gmin stepping (BAMIR design failures, item 8.10).
.option reltol=1e-4 pivtol=1e-18

Vdd  vdd 0 {vdd}
X1   vdd 0 vdc1p vdc1n vdc2p vdc2n bamir_bench rtx={rtx} polarity={polarity}

.control
set wr_singlescale
set wr_vecnames
set noaskquit

* ---------------------------------------------------------------- offsets
* The sine source is zero at DC, so this is the excitation-off state.
* Newton, gmin and source stepping, then a transient from a supply ramp
optran 1 1 1 10n 3u 1u
op
if v(x1.xtop.vbn) < 0.5
  echo "frontend: reference in its zero-current state"
  quit 1
end
let offset1 = v(vdc1p) - v(vdc1n)
let offset2 = v(vdc2p) - v(vdc2n)
let mix1_offset = v(x1.xtop.xcore.mix1p) - v(x1.xtop.xcore.mix1n)
let mix2_offset = v(x1.xtop.xcore.mix2p) - v(x1.xtop.xcore.mix2n)
echo "offset1 = $&offset1"
echo "offset2 = $&offset2"
echo "mix1_offset = $&mix1_offset"
echo "mix2_offset = $&mix2_offset"
let supply = -i(vdd)
echo "supply_current = $&supply"

* ---------------------------------------------------------------- converters
alter @v.x1.vsrc[acmag] = 1
ac lin $&points $&fstart $&fstop
let vin = v(x1.vin)
let vout = v(x1.vout)
let rf1 = (v(x1.xtop.rf1p) - v(x1.xtop.rf1n))/vin
let rf2 = (v(x1.xtop.rf2p) - v(x1.xtop.rf2n))/vout
let lo = (v(x1.xtop.lop) - v(x1.xtop.lon))/vout

* Each converter input current is what the resonator branch does not carry.
let series = (v(x1.tune) - vout)/rtx
let yin = ((v(x1.src) - vin)/50 - series)/vin
let yout = (series - vout/50)/vout

let rf1_re = real(rf1)
let rf1_im = imag(rf1)
let rf2_re = real(rf2)
let rf2_im = imag(rf2)
let lo_re = real(lo)
let lo_im = imag(lo)
let yin_re = real(yin)
let yin_im = imag(yin)
let yout_re = real(yout)
let yout_im = imag(yout)
wrdata frontend.txt rf1_re rf1_im rf2_re rf2_im lo_re lo_im yin_re yin_im yout_re yout_im
let points_run = length(frequency)
echo "frontend_points = $&points_run"

* ---------------------------------------------------------------- rf noise
* Only noise near the excitation frequency reaches the filter output, after
* mixing, so each converter's rf output noise is taken there.
noise v(x1.xtop.rf1p,x1.xtop.rf1n) v.x1.vsrc lin 2 $&freq $&freq_stop
setplot previous
let density = onoise_spectrum[0]
echo "rf1_noise_density = $&density"
noise v(x1.xtop.rf2p,x1.xtop.rf2n) v.x1.vsrc lin 2 $&freq $&freq_stop
setplot previous
let density = onoise_spectrum[0]
echo "rf2_noise_density = $&density"
quit 0
.endc
.end
