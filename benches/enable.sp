bamir reference start-up from en against a forced-on operating point
* ============================================================================
* enable.sp  reference start-up when en rises
* ============================================================================

* ---------------------------------------------------------------- supply and en
* The operating point takes en's DC value (on). The transient starts from its
* own operating point at en = 0, where the switches hold the reference off.
Vdd     vdd     0       dc {vdd}
Ven     en_drive 0      dc {vdd} pwl(0 0 1u 0 1.01u {vdd})
Ren     en_drive en     1k
Vstop   nstop   0       dc 21u

* ---------------------------------------------------------------- reference
X1      vdd     0       vbn     vbp     vcm_lo  vcm_hi  vcm_ref en en_n rel_n bamir_ref

* ---------------------------------------------------------------- current probe
Vprobe  nprobe  0       dc 1.0
XMprobe nprobe  vbn     0       0       sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---------------------------------------------------------------- forced-on guess
.nodeset v(vbn)=1.1 v(vbp)={vdd-1.15} v(x1.ncore)=0.2

.tran 10n 21u

.control
set num_threads=1

* ---------------------------------------------------------------- operating point
* Newton, gmin and source stepping, then a transient from a supply ramp
optran 1 1 1 10n 3u 1u
op
let op_check = 0
let op_check = v(nstop)
if op_check = 0
  echo "error: operating point did not converge"
  quit 1
end
let current_op = -i(vprobe)
let current_op_ua = current_op * 1e6
set current_op = "$&current_op"
echo "enable_op_ua = $&current_op_ua"
if current_op < 5e-6
  echo "error: forced operating point is not the running state"
  quit 1
end

* ---------------------------------------------------------------- en rises
run
let time_last = time[length(time)-1]
if time_last < 20.99u
  echo "error: transient stopped early"
  quit 1
end

* The reference must be off before en rises, or the run proves nothing.
let asleep = 1e3
meas tran asleep avg i(vprobe) from=0.5u to=1u
if asleep = 1e3
  echo "error: current before en rises not measured"
  quit 1
end
let asleep_na = -asleep * 1e9
echo "asleep_na = $&asleep_na"
if -asleep > 0.01 * $current_op
  echo "error: the reference ran before en rose"
  quit 1
end

let probe_average = 1e3
meas tran probe_average avg i(vprobe) from=20u to=21u
if probe_average = 1e3
  echo "error: end current measure failed"
  quit 1
end
let current_end = -probe_average
let current_last = -i(vprobe)[length(time)-1]
if abs(current_end - current_last) > 0.01 * $current_op
  echo "error: end current not settled or not measured"
  quit 1
end
let current_end_ua = current_end * 1e6
let current_pct = 100 * current_end / $current_op
echo "enable_end_ua = $&current_end_ua"
echo "current_pct = $&current_pct"
quit 0
.endc
.end
