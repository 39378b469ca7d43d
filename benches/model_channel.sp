BAMIR model block run, channel gains, step, filter transfer and noise at a static LO
* ============================================================================
* model_channel.sp  level shifter, filter and noise with the LO held static
* ============================================================================
.include header.spice
.include netlist.spice
.include params.spice
.include cells/bamir_mfb.spice
.include cells/bamir_top.spice
* A pivot tolerance of 1e-18 spares the extracted core a singular first
* Newton step and gmin stepping (BAMIR design failures, item 8.10).
.option method=trap reltol=1e-4 pivtol=1e-18

* ---------------------------------------------------------------- readout
* The reference, core and filters are wired as in bamir_top, and sources
* take the converters' place. The LO sources hold the quads at one static
* state, the rf sources carry the AC drive, and the sources between the level
* shifters and the MFB networks carry the step. The converters are left out
* because their noise reaches the output only after mixing, which the
* frontend deck takes at the excitation frequency.
Vdd       vdd 0 {vdd}
Xref      vdd 0 vbn vbp vcm_lo vcm_hi vcm_ref vdd en_n rel_n              bamir_ref
Xcore     vdd 0 vbn vbp vcm_ref lop lon rf1p rf1n rf2p rf2n
+         ls1p ls1n ls2p ls2n sum1p sum1n sum2p sum2n
+         fb1p fb1n fb2p fb2n fb1p fb1n fb2p fb2n vdd en_n                 bamir_core
Xmfb1     0 mfb1p mfb1n sum1p sum1n fb1p fb1n vdc1p vdc1n                 bamir_mfb
Xmfb2     0 mfb2p mfb2n sum2p sum2n fb2p fb2n vdc2p vdc2n                 bamir_mfb

* ---------------------------------------------------------------- static LO, rf drive and step
Vlop      lop    vcm_hi dc {lo_static/2}
Vlon      lon    vcm_hi dc {-lo_static/2}
Vrf1p     rf1p   vcm_lo dc 0 ac 0
Vrf1n     rf1n   vcm_lo dc 0 ac 0
Vrf2p     rf2p   vcm_lo dc 0 ac 0
Vrf2n     rf2n   vcm_lo dc 0 ac 0
Vstep1p   mfb1p  ls1p   dc 0 pwl(0 0 {t_step} 0 {t_step + 1n} {step/2})
Vstep1n   mfb1n  ls1n   dc 0 pwl(0 0 {t_step} 0 {t_step + 1n} {-step/2})
Vstep2p   mfb2p  ls2p   dc 0 pwl(0 0 {t_step} 0 {t_step + 1n} {step/2})
Vstep2n   mfb2n  ls2n   dc 0 pwl(0 0 {t_step} 0 {t_step + 1n} {-step/2})

* ---------------------------------------------------------------- loads
Cl1p      vdc1p  0     10p
Cl1n      vdc1n  0     10p
Cl2p      vdc2p  0     10p
Cl2n      vdc2n  0     10p

* ---------------------------------------------------------------- channel difference
* The noise of vdc1 - vdc2, with those of each channel, gives their
* cross-spectrum, so the ratio's noise keeps the correlation between channels.
Ediff1    diff   mid   vdc1p vdc1n 1
Ediff2    mid    0     vdc2n vdc2p 1


* en is tied high, so en_n and rel_n start low: this spares the operating
* point a minute of gmin stepping through the enable inverter.
.nodeset v(en_n)=0 v(rel_n)=0
.control
set wr_singlescale
set wr_vecnames
set noaskquit

* ---------------------------------------------------------------- operating point
op
if v(vbn) < 0.5
  echo "channel: reference in its zero-current state"
  quit 1
end
let split = v(lop) - v(lon)
echo "lo_split = $&split"

* ---------------------------------------------------------------- gains at DC and 2f
alter @Vrf1p[acmag] = 0.5
alter @Vrf1n[acmag] = -0.5
alter @Vrf2p[acmag] = 0.5
alter @Vrf2n[acmag] = -0.5
ac lin 1 1k 1k
let mix1 = v(xcore.mix1p) - v(xcore.mix1n)
let mix2 = v(xcore.mix2p) - v(xcore.mix2n)
let ls1 = v(ls1p) - v(ls1n)
let ls2 = v(ls2p) - v(ls2n)
let out1 = v(vdc1p) - v(vdc1n)
let out2 = v(vdc2p) - v(vdc2n)
if mag(mix1) < 1e-3 or mag(mix2) < 1e-3
  echo "channel: no signal at the multiplier outputs"
  quit 1
end
let ls1_gain = real(ls1/mix1)
let ls2_gain = real(ls2/mix2)
let filter1_gain = real(out1/ls1)
let filter2_gain = real(out2/ls2)
echo "ls1_gain = $&ls1_gain"
echo "ls2_gain = $&ls2_gain"
echo "filter1_gain = $&filter1_gain"
echo "filter2_gain = $&filter2_gain"

ac lin $&points $&fstart $&fstop
let path1 = (v(vdc1p) - v(vdc1n))/(v(xcore.mix1p) - v(xcore.mix1n))
let path2 = (v(vdc2p) - v(vdc2n))/(v(xcore.mix2p) - v(xcore.mix2n))
let path1_re = real(path1)
let path1_im = imag(path1)
let path2_re = real(path2)
let path2_im = imag(path2)
wrdata ripple_path.txt path1_re path1_im path2_re path2_im

ac dec 20 100 100meg
let path1 = (v(vdc1p) - v(vdc1n))/(v(xcore.mix1p) - v(xcore.mix1n))
let path2 = (v(vdc2p) - v(vdc2n))/(v(xcore.mix2p) - v(xcore.mix2n))
let path1_mag = mag(path1)
let path2_mag = mag(path2)
wrdata baseband_path.txt path1_mag path2_mag

alter @Vrf1p[acmag] = 0
alter @Vrf1n[acmag] = 0
alter @Vrf2p[acmag] = 0
alter @Vrf2n[acmag] = 0

* ---------------------------------------------------------------- noise at both LO extremes
* Each noise run leaves its spectrum in the plot before the current one.
noise v(vdc1p,vdc1n) Vrf1p dec 20 100 100meg
setplot previous
wrdata noise1_plus.txt onoise_spectrum
noise v(vdc2p,vdc2n) Vrf1p dec 20 100 100meg
setplot previous
wrdata noise2_plus.txt onoise_spectrum
noise v(diff) Vrf1p dec 20 100 100meg
setplot previous
wrdata noisediff_plus.txt onoise_spectrum
alter @Vlop[dc] = -lo_static/2
alter @Vlon[dc] = lo_static/2
noise v(vdc1p,vdc1n) Vrf1p dec 20 100 100meg
setplot previous
wrdata noise1_minus.txt onoise_spectrum
noise v(vdc2p,vdc2n) Vrf1p dec 20 100 100meg
setplot previous
wrdata noise2_minus.txt onoise_spectrum
noise v(diff) Vrf1p dec 20 100 100meg
setplot previous
wrdata noisediff_minus.txt onoise_spectrum
alter @Vlop[dc] = lo_static/2
alter @Vlon[dc] = -lo_static/2

* ---------------------------------------------------------------- step
tran 5n $&t_stop 0 5n
let last = length(time) - 1
if abs(time[last] - t_stop) > 1n
  echo "channel: step run stopped at $&time[last]"
  quit 1
end
let d1 = v(vdc1p) - v(vdc1n)
let d2 = v(vdc2p) - v(vdc2n)
let at_read = t_step + 3u
let before1 = 1e30
let before2 = 1e30
let read1 = 1e30
let read2 = 1e30
let final1 = 1e30
let final2 = 1e30
meas tran before1 avg d1 from=0 to=$&t_step
meas tran before2 avg d2 from=0 to=$&t_step
meas tran read1 find d1 at=$&at_read
meas tran read2 find d2 at=$&at_read
meas tran final1 find d1 at=$&t_stop
meas tran final2 find d2 at=$&t_stop
if abs(before1) > 1e29 or abs(read1) > 1e29 or abs(final1) > 1e29 or abs(before2) > 1e29 or abs(read2) > 1e29 or abs(final2) > 1e29
  echo "channel: a step measure was not found"
  quit 1
end
let residue1 = 1 - (read1 - before1)/(final1 - before1)
let residue2 = 1 - (read2 - before2)/(final2 - before2)
echo "step1_residue = $&residue1"
echo "step2_residue = $&residue2"
quit 0
.endc
.end
