BAMIR operating point, channel offsets and quad margins
* ============================================================================
* op.sp  offsets and saturation margins with the excitation off
* ============================================================================
.include cells/bamir_mfb.spice
.include cells/bamir_top.spice
.include benches/bench_top.spice

Vdd  vdd 0 {vdd}
X1   vdd 0 vdc1p vdc1n vdc2p vdc2n bamir_bench rtx=20 excite=0

* ---------------------------------------------------------------- running reference
.nodeset v(x1.xtop.vbn)=1.1 v(x1.xtop.vbp)={vdd-1.15} v(x1.xtop.xref.ncore)=0.2

* A pivot tolerance of 1e-18 spares the extracted core a singular first
* Newton step and gmin stepping (BAMIR design failures, item 8.10).
.option pivtol=1e-18

.control
* The transient fallback of op is switched off, because a settled transient
* would hide an operating point that did not converge.
* Newton, gmin and source stepping, then a transient from a supply ramp
optran 1 1 1 10n 3u 1u
op
if length(v(vdc1p)) < 1
  echo "op: no operating point"
  quit 1
end
if v(x1.xtop.vbn) < 0.5
  echo "op: reference in its zero-current state"
  quit 1
end

* ---------------------------------------------------------------- offsets
let mix1_mv = 1000*(v(x1.xtop.xcore.mix1p) - v(x1.xtop.xcore.mix1n))
let mix2_mv = 1000*(v(x1.xtop.xcore.mix2p) - v(x1.xtop.xcore.mix2n))
let filter1_mv = 1000*(v(vdc1p) - v(vdc1n))
let filter2_mv = 1000*(v(vdc2p) - v(vdc2n))
echo "mixer1_offset_mv = $&mix1_mv"
echo "mixer2_offset_mv = $&mix2_mv"
echo "filter1_offset_mv = $&filter1_mv"
echo "filter2_offset_mv = $&filter2_mv"
let worst_offset = abs(filter1_mv)
if abs(filter2_mv) > worst_offset
  let worst_offset = abs(filter2_mv)
end
echo "filter_offset_mv = $&worst_offset"

* ---------------------------------------------------------------- quad margins
* Vds - Vdsat of each quad device, the smallest of the eight.
let margin = 1e6
foreach mixer xmix1 xmix2
  foreach device xm3 xm4 xm5 xm6
    let vds = abs(@n.x1.xtop.xcore.{$mixer}.{$device}.nsg13_hv_nmos[vds])
    let vdsat = abs(@n.x1.xtop.xcore.{$mixer}.{$device}.nsg13_hv_nmos[vdss])
    let this = 1000*(vds - vdsat)
    if this < margin
      let margin = this
    end
  end
end
if margin > 1e5
  echo "op: no quad margin measured"
  quit 1
end
echo "quad_margin_mv = $&margin"

* ---------------------------------------------------------------- quad inversion
* gm/ID of each quad device, the lowest of the eight.
let quad_gm_id = 1e3
foreach mixer xmix1 xmix2
  foreach device xm3 xm4 xm5 xm6
    let this = @n.x1.xtop.xcore.{$mixer}.{$device}.nsg13_hv_nmos[gm]/@n.x1.xtop.xcore.{$mixer}.{$device}.nsg13_hv_nmos[ids]
    if this < quad_gm_id
      let quad_gm_id = this
    end
  end
end
if quad_gm_id > 999
  echo "op: no quad gm/ID measured"
  quit 1
end
echo "quad_gm_id = $&quad_gm_id"
quit 0
.endc
.end
