* ============================================================================
* model_channel_circuit.spice  channel readout with sources for the converters
* ============================================================================
.include cells/bamir_top.spice

* ---------------------------------------------------------------- readout
* The reference, core and filters are wired as in bamir_top, and sources
* take the converters' place. The LO sources hold the quads at one static
* state, the rf sources carry the AC drive, and the sources between the level
* shifters and the MFB networks carry the step. The converters are left out
* because their noise reaches the output only after mixing, which the
* frontend deck takes at the excitation frequency.
Vdd       vdd 0 {vdd}
Xref      vdd 0 vbn vbp vcm_lo vcm_hi vcm_ref vdd en_n rel_n              bamir_ref
Xcore     vdd 0 vbn vbp vcm_ref lop lon lo1p lo1n rf1p rf1n rf2p rf2n
+         ls1p ls1n ls2p ls2n sum1p sum1n sum2p sum2n
+         fb1p fb1n fb2p fb2n fb1p fb1n fb2p fb2n vdd en_n                 bamir_core
Xmfb1     0 mfb1p mfb1n sum1p sum1n fb1p fb1n vdc1p vdc1n                 bamir_mfb
Xmfb2     0 mfb2p mfb2n sum2p sum2n fb2p fb2n vdc2p vdc2n                 bamir_mfb

* ---------------------------------------------------------------- static LO, rf drive and step
Vlop      lop    vcm_hi dc {lo_static/2}
Vlon      lon    vcm_hi dc {-lo_static/2}
Rlo1p     lo1p   vcm_hi 100k
Rlo1n     lo1n   vcm_hi 100k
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
