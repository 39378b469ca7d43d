BAMIR multiplier common-mode loop, response peaking
* ============================================================================
* mixcm.sp  multiplier output common mode against an rf common mode
* ============================================================================
.include cells/bamir_ref.spice
.include cells/bamir_mfb.spice

* ---------------------------------------------------------------- supply and bias
Vdd    vdd    0      {vdd}
XREF   vdd 0 vbn vbp vcm_lo vcm_hi vcm_ref vdd en_n rel_n bamir_ref

* The rf pair degenerates into resistors with no tail sink, so an rf common
* mode drives a common-mode current into the quad and the loads. The output
* common mode then follows the closed-loop impedance of the PMOS loads,
* which peaks where their loop through cmid has little margin. The drive
* itself rises by about 3 dB to 10 MHz through the source capacitance.
Vcmrf  rfa    vcm_lo dc 0 ac 1
Rrf1p  rfa    rf1p   100k
Rrf1n  rfa    rf1n   100k
Rrf2p  vcm_lo rf2p   100k
Rrf2n  vcm_lo rf2n   100k
Rlop   vcm_hi lop    100k
Rlon   vcm_hi lon    100k
Rlo1p  vcm_hi lo1p   100k
Rlo1n  vcm_hi lo1n   100k

* ---------------------------------------------------------------- core
XCORE  vdd 0 vbn vbp vcm_ref lop lon lo1p lo1n rf1p rf1n rf2p rf2n
+      ls1p ls1n ls2p ls2n sum1p sum1n sum2p sum2n
+      fb1p fb1n fb2p fb2n fb1p fb1n fb2p fb2n vdd en_n            bamir_core
XMFB1  0 ls1p ls1n sum1p sum1n fb1p fb1n vdc1p vdc1n           bamir_mfb
XMFB2  0 ls2p ls2n sum2p sum2n fb2p fb2n vdc2p vdc2n           bamir_mfb


* en is tied high, so en_n and rel_n start low: this spares the operating
* point a minute of gmin stepping through the enable inverter.
.nodeset v(en_n)=0 v(rel_n)=0
* A pivot tolerance of 1e-18 spares the extracted core a singular first
* Newton step and gmin stepping (BAMIR design failures, item 8.10).
.option pivtol=1e-18

.control
ac dec 40 100k 1g
let cm = mag((v(xcore.mix1p) + v(xcore.mix1n))/2)
let low = 1e30
meas ac low find cm at=1e6
if low > 1e29 or low < 1e-6
  echo "mixcm: no common-mode response at 1 MHz"
  quit 1
end
let peak = vecmax(cm)
let peaking_db = 20*log10(peak/low)
echo "cm_gain_1mhz = $&low"
echo "cm_peaking_db = $&peaking_db"
quit 0
.endc
.end
