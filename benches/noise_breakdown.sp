BAMIR noise breakdown, output noise of each channel device at a static LO
* ============================================================================
* noise_breakdown.sp  per-device channel noise at each static LO level
* ============================================================================
.include header.spice
.include netlist.spice
.include params.spice
.include benches/model_channel_circuit.spice
* The operating point must match model_channel.sp, so its options are kept.
.option method=trap reltol=1e-4 pivtol=1e-18

.control
set noaskquit
set filetype=ascii

* ---------------------------------------------------------------- operating point
op
if v(vbn) < 0.5
  echo "breakdown: reference in its zero-current state"
  quit 1
end
let split = v(lop) - v(lon)
echo "lo_split = $&split"

* ---------------------------------------------------------------- device noise over the LO cycle
* One point per summary keeps every device's spectrum in the noise plot,
* which is written whole with its generators.
foreach point 0 1 2 3 4 5 6 7
  let lo_value = lo_point{$point}
  alter @Vlop[dc] = lo_value/2
  alter @Vlon[dc] = -lo_value/2
  noise v(vdc1p,vdc1n) Vrf1p dec 20 100 100meg 1
  setplot previous
  write devices1_{$point}.raw
  noise v(vdc2p,vdc2n) Vrf1p dec 20 100 100meg 1
  setplot previous
  write devices2_{$point}.raw
  destroy all
end
echo "breakdown_levels = 8"
quit 0
.endc
.end
