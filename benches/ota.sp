BAMIR filter OTA loop margins, closed-loop f0 and bandwidth
* ============================================================================
* ota.sp  filter OTA loop probes and bandwidth, channel 1 of the core
* ============================================================================
.include cells/bamir_ref.spice
.include cells/bamir_mfb.spice

* ---------------------------------------------------------------- supply and bias
Vdd    vdd    0      {vdd}
XREF   vdd 0 vbn vbp vcm_lo vcm_hi vcm_ref vdd en_n rel_n bamir_ref

* multiplier rf and lo gates, shared by both cores
Vrf1p  rf1a   vcm_lo dc 0 ac 0
Vrf1n  rf1b   vcm_lo dc 0 ac 0
Rrf1p  rf1a   rf1p   100k
Rrf1n  rf1b   rf1n   100k
Rrf2p  vcm_lo rf2p   100k
Rrf2n  vcm_lo rf2n   100k
Rlop   vcm_hi lop    100k
Rlon   vcm_hi lon    100k
Rlo1p  vcm_hi lo1p   100k
Rlo1n  vcm_hi lo1n   100k

* The lo split current is zero for the loop runs. The level-shifter run sets
* it so the quads switch fully and pass the rf gates to the mixer outputs.
Ilo    lon    lop    dc 0

* ---------------------------------------------------------------- core under test
* Channel 1 is probed. Channel 2 closes its own filter so the core sits at
* its normal operating point.
XCORE  vdd 0 vbn vbp vcm_ref lop lon lo1p lo1n rf1p rf1n rf2p rf2n
+      ls1p ls1n ls2p ls2n sum1p sum1n sum2p sum2n
+      out1p out1n out2p out2n fb1p fb1n out2p out2n vdd en_n      bamir_core
Vinp   ls1p   mfbp   dc 0 ac 0
Vinn   ls1n   mfbn   dc 0 ac 0
XMFB1  0 mfbp mfbn sum1p sum1n fb1p fb1n vdcp vdcn             bamir_mfb
XMFB2  0 ls2p ls2n sum2p sum2n out2p out2n vdc2p vdc2n         bamir_mfb
Cldp   vdcp   0      {cload}
Cldn   vdcn   0      {cload}
Cl2p   vdc2p  0      {cload}
Cl2n   vdc2n  0      {cload}

* Tian probe between each OTA output and everything it drives
Vprp   fb1p   out1p  dc 0 ac 0
Vprn   fb1n   out1n  dc 0 ac 0
Iprp   0      fb1p   dc 0 ac 0
Iprn   0      fb1n   dc 0 ac 0

* ---------------------------------------------------------------- open-loop copy
* Channel 1 of a second core runs open loop into the same MFB network and
* load, and channel 2 closes its filter as above.
XCOL   vdd 0 vbn vbp vcm_ref lop lon lo1p lo1n rf1p rf1n rf2p rf2n
+      ollsp ollsn ol2sp ol2sn olip olin ol2ip ol2in
+      olop olon ol2op ol2on olop olon ol2op ol2on vdd en_n        bamir_core
XMFB3  0 ollp olln olsp olsn olop olon olvp olvn               bamir_mfb
XMFB4  0 ol2sp ol2sn ol2ip ol2in ol2op ol2on ol2vp ol2vn       bamir_mfb
Cl3p   olvp   0      {cload}
Cl3n   olvn   0      {cload}
Cl4p   ol2vp  0      {cload}
Cl4n   ol2vn  0      {cload}
Ellp   ollp   0      mfbp   0     1
Elln   olln   0      mfbn   0     1
Elsp   olsp   0      sum1p  0     1
Elsn   olsn   0      sum1n  0     1

* The inputs sit at the channel's summing-node level, and a 1 Gohm, 1 F
* servo closes the loop at DC only, so the copy keeps its offset out.
Vol    olac   0      dc 0 ac 0
Eod    olod   0      olop   olon  1
Rsv    olod   olsv   1g
Csv    olsv   0      1
Bip    olip   0      v = 0.5*(v(sum1p)+v(sum1n)) + 0.5*v(olac) - 0.5*v(olsv)
Bin    olin   0      v = 0.5*(v(sum1p)+v(sum1n)) - 0.5*v(olac) + 0.5*v(olsv)

* ---------------------------------------------------------------- operating point
* en_n and rel_n start at their en-high levels. Without this guess the
* reference's enable inverter swings through gmin stepping with the switches
* of both extracted cores half on, and each of the seven operating points
* takes about a minute instead of a few seconds.
.nodeset v(en_n)=0 v(rel_n)=0
* With the default pivot tolerance every operating point began with a
* singular matrix, reported at a node between two series rppd segments of an
* extracted core, and went on to gmin stepping. A lower tolerance cuts each
* operating point from 4.3 s to 1.6 s at tt, with the same solution
* (BAMIR design failures, item 8.10).
.option pivtol=1e-18

* ---------------------------------------------------------------- analyses
* Each probe is run twice (voltage, then current injection) and the two runs
* are combined with Tian's formula. Opposite injections on the two sides open
* the differential loop, equal ones the CMFB loop.
.control
set wr_singlescale
set wr_vecnames
* Newton, gmin and source stepping, then a transient from a supply ramp
optran 1 1 1 10n 3u 1u

* differential loop
alter @Vprp[acmag] = 1
alter @Vprn[acmag] = -1
ac dec 40 10 1g
set vrun = $curplot
alter @Vprp[acmag] = 0
alter @Vprn[acmag] = 0
alter @Iprp[acmag] = 1
alter @Iprn[acmag] = -1
ac dec 40 10 1g
let vv = ({$vrun}.v(fb1p) - {$vrun}.v(fb1n))/2
let iv = ({$vrun}.i(vprp) - {$vrun}.i(vprn))/2
let vi = (v(fb1p) - v(fb1n))/2
let ii = (i(vprp) - i(vprn))/2
let loop = -1/(1 - 1/(2*(iv*vi - vv*ii) + vv + ii))
let loopmag = mag(loop)
let loopph = 180*cph(loop)/pi
let fu_diff = -1
meas ac fu_diff when loopmag=1 fall=last
if fu_diff < 0
  echo ERROR differential loop gain never crosses 0 dB
  quit 1
end
meas ac ph_diff find loopph at=fu_diff
let pm_diff_deg = 180 + ph_diff
let fu_diff_mhz = fu_diff/1e6
echo pm_diff_deg = $&pm_diff_deg
echo fu_diff_mhz = $&fu_diff_mhz
wrdata ota_diff.txt loopmag loopph

* CMFB loop
alter @Iprp[acmag] = 0
alter @Iprn[acmag] = 0
alter @Vprp[acmag] = 1
alter @Vprn[acmag] = 1
ac dec 40 10 1g
set vrun = $curplot
alter @Vprp[acmag] = 0
alter @Vprn[acmag] = 0
alter @Iprp[acmag] = 1
alter @Iprn[acmag] = 1
ac dec 40 10 1g
let vv = ({$vrun}.v(fb1p) + {$vrun}.v(fb1n))/2
let iv = ({$vrun}.i(vprp) + {$vrun}.i(vprn))/2
let vi = (v(fb1p) + v(fb1n))/2
let ii = (i(vprp) + i(vprn))/2
let loop = -1/(1 - 1/(2*(iv*vi - vv*ii) + vv + ii))
let loopmag = mag(loop)
let loopph = 180*cph(loop)/pi
let fu_cm = -1
meas ac fu_cm when loopmag=1 fall=last
if fu_cm < 0
  echo ERROR CMFB loop gain never crosses 0 dB
  quit 1
end
meas ac ph_cm find loopph at=fu_cm
let pm_cm_deg = 180 + ph_cm
let fu_cm_mhz = fu_cm/1e6
echo pm_cm_deg = $&pm_cm_deg
echo fu_cm_mhz = $&fu_cm_mhz
wrdata ota_cm.txt loopmag loopph

* closed-loop filter from the MFB input
alter @Iprp[acmag] = 0
alter @Iprn[acmag] = 0
alter @Vinp[acmag] = 0.5
alter @Vinn[acmag] = -0.5
ac dec 40 1k 100meg
let gain = mag((v(vdcp) - v(vdcn))/(v(mfbp) - v(mfbn)))
let gainrel = gain/gain[0]
let f3db = -1
meas ac f3db when gainrel=0.70711 fall=1
if f3db < 0
  echo ERROR filter response never falls by 3 dB
  quit 1
end
meas ac rel60 find gainrel at=60e6
let f0_mhz = f3db/1e6
let filter_gain = gain[0]
let atten_60mhz_db = -20*log10(rel60)
echo f0_mhz = $&f0_mhz
echo filter_gain = $&filter_gain
echo atten_60mhz_db = $&atten_60mhz_db

* open-loop copy
alter @Vinp[acmag] = 0
alter @Vinn[acmag] = 0
alter @Vol[acmag] = 1
ac dec 40 1k 1g
let olgain = mag(v(olop) - v(olon))
let fu_ol = -1
meas ac fu_ol when olgain=1 fall=last
if fu_ol < 0
  echo ERROR open-loop gain never crosses 0 dB
  quit 1
end
let ugbw_mhz = fu_ol/1e6
let ol_gain_db = 20*log10(olgain[0])
echo ugbw_mhz = $&ugbw_mhz
echo ol_gain_db = $&ol_gain_db

* level shifter, with the quads switched by a 0.4 V lo split
alter @Vol[acmag] = 0
alter @Ilo[dc] = 2u
alter @Vrf1p[acmag] = 0.5
alter @Vrf1n[acmag] = -0.5
op
let split = v(lop) - v(lon)
if split < 0.3
  echo ERROR lo split of $&split V does not switch the quads
  quit 1
end
ac lin 1 100k 100k
let mixed = mag(v(xcore.mix1p) - v(xcore.mix1n))
if mixed < 1e-3
  echo ERROR no signal at the multiplier outputs
  quit 1
end
let shifted = mag(v(ls1p) - v(ls1n))
let ls_gain = shifted/mixed
echo ls_gain = $&ls_gain
.endc

.end
