BAMIR model block run, channel gains, step, filter transfer and noise at a static LO
* ============================================================================
* model_channel.sp  level shifter, filter and noise with the LO held static
* ============================================================================
.include header.spice
.include netlist.spice
.include params.spice
.include benches/model_channel_circuit.spice
* A pivot tolerance of 1e-18 spares the extracted core a singular first
* Newton step and gmin stepping (BAMIR design failures, item 8.10).
.option method=trap reltol=1e-4 pivtol=1e-18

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

* ---------------------------------------------------------------- noise over the LO cycle
* The quads' noise and the rf path's gain follow the LO, so .noise runs at
* static LO levels lo_point0 to lo_point7, which sample one LO period, and
* the model averages them. Each noise run leaves its spectrum in the plot
* before the current one.
foreach point 0 1 2 3 4 5 6 7
  let lo_value = lo_point{$point}
  alter @Vlop[dc] = lo_value/2
  alter @Vlon[dc] = -lo_value/2
  noise v(vdc1p,vdc1n) Vrf1p dec 20 100 100meg
  setplot previous
  wrdata noise1_{$point}.txt onoise_spectrum
  noise v(vdc2p,vdc2n) Vrf1p dec 20 100 100meg
  setplot previous
  wrdata noise2_{$point}.txt onoise_spectrum
  noise v(diff) Vrf1p dec 20 100 100meg
  setplot previous
  wrdata noisediff_{$point}.txt onoise_spectrum
end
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
