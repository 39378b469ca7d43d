BAMIR filter OTA loop margins, closed-loop f0 and bandwidth
* ============================================================================
* ota.sp  filter OTA loop probes and bandwidth
* ============================================================================
.include cells/bamir_channel.spice

* ---------------------------------------------------------------- supply and bias
Vdd    vdd    0      {vdd}
XREF   vdd 0 vbn vbp vcm_lo vcm_hi vcm_ref                 bamir_ref

* mixer rf and lo gates
Rrfp   vcm_lo rfp    100k
Rrfn   vcm_lo rfn    100k
Rlop   vcm_hi lop    100k
Rlon   vcm_hi lon    100k

* ---------------------------------------------------------------- channel under test
XMIX   vdd 0 rfp rfn lop lon mixp mixn vbn                bamir_mixer
Vinp   mixp   lsip   dc 0 ac 0
Vinn   mixn   lsin   dc 0 ac 0
XLS    vdd 0 lsip lsin lsp lsn vbn                        bamir_ls
XOTA   vdd 0 sump sumn outp outn fbp fbn vcm_ref vbn vbp  bamir_ota
XMFB   0 lsp lsn sump sumn fbp fbn vdcp vdcn              bamir_mfb
Cldp   vdcp   0      {cload}
Cldn   vdcn   0      {cload}

* Tian probe between each OTA output and everything it drives
Vprp   fbp    outp   dc 0 ac 0
Vprn   fbn    outn   dc 0 ac 0
Iprp   0      fbp    dc 0 ac 0
Iprn   0      fbn    dc 0 ac 0

* ---------------------------------------------------------------- open-loop copy
XOTA2  vdd 0 olip olin olop olon olop olon vcm_ref vbn vbp  bamir_ota
XMFB2  0 ollp olln olsp olsn olop olon olvp olvn          bamir_mfb
Cl2p   olvp   0      {cload}
Cl2n   olvn   0      {cload}
Ellp   ollp   0      lsp    0     1
Elln   olln   0      lsn    0     1
Elsp   olsp   0      sump   0     1
Elsn   olsn   0      sumn   0     1

* The inputs sit at the channel's summing-node level, and a 1 Gohm, 1 F
* servo closes the loop at DC only, so the copy keeps its offset out.
Vol    olac   0      dc 0 ac 0
Eod    olod   0      olop   olon  1
Rsv    olod   olsv   1g
Csv    olsv   0      1
Bip    olip   0      v = 0.5*(v(sump)+v(sumn)) + 0.5*v(olac) - 0.5*v(olsv)
Bin    olin   0      v = 0.5*(v(sump)+v(sumn)) - 0.5*v(olac) + 0.5*v(olsv)

* ---------------------------------------------------------------- analyses
* Each probe is run twice (voltage, then current injection) and the two runs
* are combined with Tian's formula. Opposite injections on the two sides open
* the differential loop, equal ones the CMFB loop.
.control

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
let vv = ({$vrun}.v(fbp) - {$vrun}.v(fbn))/2
let iv = ({$vrun}.i(vprp) - {$vrun}.i(vprn))/2
let vi = (v(fbp) - v(fbn))/2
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
let vv = ({$vrun}.v(fbp) + {$vrun}.v(fbn))/2
let iv = ({$vrun}.i(vprp) + {$vrun}.i(vprn))/2
let vi = (v(fbp) + v(fbn))/2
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

* closed-loop filter from the level-shifter input
alter @Iprp[acmag] = 0
alter @Iprn[acmag] = 0
alter @Vinp[acmag] = 0.5
alter @Vinn[acmag] = -0.5
ac dec 40 1k 100meg
let gain = mag((v(vdcp) - v(vdcn))/(v(lsip) - v(lsin)))
let gainrel = gain/gain[0]
let f3db = -1
meas ac f3db when gainrel=0.70711 fall=1
if f3db < 0
  echo ERROR filter response never falls by 3 dB
  quit 1
end
meas ac rel60 find gainrel at=60e6
let f0_mhz = f3db/1e6
let dc_gain = gain[0]
let shift = mag((v(lsp) - v(lsn))/(v(lsip) - v(lsin)))
let ls_gain = shift[0]
let filter_gain = dc_gain/ls_gain
let atten_60mhz_db = -20*log10(rel60)
echo f0_mhz = $&f0_mhz
echo dc_gain = $&dc_gain
echo ls_gain = $&ls_gain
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
.endc

.end
