* mixer_lin - multiplier conversion gain against rf amplitude
* ============================================================================
* mixer_lin.sp  multiplier linearity over the rf amplitude range
* ============================================================================

* ---------------------------------------------------------------- supply and bias
.include cells/bamir_mfb.spice

.param rf_amp = 0
.param lo_amp = 71.4m
.param freq   = 30e6

Vdd   vdd  0   {vdd}
XRef  vdd 0 vbn vbp vcm_lo vcm_hi vcm_ref vdd en_n rel_n bamir_ref
.param polarity = 1
Vpol  pol    0 {vdd*polarity}
Vpoln pol_n  0 {vdd*(1-polarity)}

* ---------------------------------------------------------------- sources, 50 ohm
Vrf   rf_emf 0 dc 0 sin(0 {rf_amp} {freq})
Rrf   rf_emf rf_in 50
Vlos  lo_emf 0 dc 0 sin(0 {lo_amp} {freq})
Rlos  lo_emf lo_in 50

* ---------------------------------------------------------------- converters
XSrf  vdd 0 rf_in rfp rfn lo1p lo1n pol pol_n vbp vcm_lo vcm_hi en_n rel_n bamir_s2d
XSlo  vdd 0 lo_in open_rfp open_rfn lop lon pol pol_n vbp vcm_lo vcm_hi en_n rel_n bamir_s2d

* ---------------------------------------------------------------- core
* Channel 1 of the core is measured. Both channels close their filters, and
* channel 2's rf gates sit at vcm_lo.
XCore vdd 0 vbn vbp vcm_ref lop lon lo1p lo1n rfp rfn rf2p rf2n
+     ls1p ls1n ls2p ls2n sum1p sum1n sum2p sum2n
+     fb1p fb1n fb2p fb2n fb1p fb1n fb2p fb2n vdd en_n bamir_core
Rrf2p vcm_lo rf2p 100k
Rrf2n vcm_lo rf2n 100k
XMfb1 0 ls1p ls1n sum1p sum1n fb1p fb1n vdc1p vdc1n bamir_mfb
XMfb2 0 ls2p ls2n sum2p sum2n fb2p fb2n vdc2p vdc2n bamir_mfb


* en is tied high, so en_n and rel_n start low: this spares the operating
* point a minute of gmin stepping through the enable inverter.
.nodeset v(en_n)=0 v(rel_n)=0
* A pivot tolerance of 1e-18 spares the extracted core a singular first
* Newton step and gmin stepping (BAMIR design failures, item 8.10).
.option pivtol=1e-18

.control
set num_threads=1
* Newton, gmin and source stepping, then a transient from a supply ramp
optran 1 1 1 10n 3u 1u
save v(xcore.mix1p) v(xcore.mix1n)

* One transient per rf amplitude and polarity. The gain is the half-difference
* of the two polarities, so offsets cancel as in the readout, including the
* part that appears only with the LO running.
foreach label 62 71 83 100
  if $label eq 62
    set amplitude = 0.0625
  end
  if $label eq 71
    set amplitude = 0.0714
  end
  if $label eq 83
    set amplitude = 0.0833
  end
  if $label eq 100
    set amplitude = 0.1
  end
  alterparam rf_amp = $amplitude
  foreach polarity 1 0
    alterparam polarity = $polarity
    reset
    tran 0.25n 3u 2u 0.25n
    let difference = v(xcore.mix1p) - v(xcore.mix1n)
    let dc_out = -1e31
    meas tran dc_out avg difference from=2u to=3u
    if ( dc_out < -1e30 )
      echo mixer_lin: no average at rf amplitude $amplitude
      quit 1
    end

* An average over a window past the end of the run reads 0 without an error,
* so the run must cover the window.
    let time_first = time[0]
    let time_last  = time[length(time) - 1]
    if ( time_first > 2.0001e-6 | time_last < 2.9999e-6 )
      echo mixer_lin: transient does not cover the averaging window
      quit 1
    end
    set dc_$polarity = "$&dc_out"
  end
  let gain = ($dc_1 - $dc_0) / (2 * $amplitude)
  if ( gain < 0.05 )
    echo mixer_lin: no multiplier response at rf amplitude $amplitude
    quit 1
  end
  set gain_$label = "$&gain"
  echo gain_$label = $&gain
end

* flatness over the four amplitudes
let gains = vector(4)
let gains[0] = $gain_62
let gains[1] = $gain_71
let gains[2] = $gain_83
let gains[3] = $gain_100
let flatness = 100 * (vecmax(gains) - vecmin(gains)) / mean(gains)
echo flatness_pct = $&flatness
quit 0
.endc
.end
