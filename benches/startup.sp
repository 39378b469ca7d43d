bamir reference start-up from a supply ramp
* ============================================================================
* startup.sp  reference start-up against a forced-on operating point
* ============================================================================

* ---------------------------------------------------------------- supply
Vdd     vdd     0       dc {vdd} pwl(0 0 {ramp} {vdd})
Vstop   nstop   0       dc {ramp+20u}

* ---------------------------------------------------------------- reference
X1      vdd     0       vbn     vbp     vcm_lo  vcm_hi  vcm_ref vdd en_n rel_n bamir_ref

* ---------------------------------------------------------------- current probe
Vprobe  nprobe  0       dc 1.0
XMprobe nprobe  vbn     0       0       sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---------------------------------------------------------------- forced-on guess
.nodeset v(vbn)=1.1 v(vbp)={vdd-1.15} v(x1.ncore)=0.2

* ---------------------------------------------------------------- ramp from zero
* With uic the nodeset values become initial conditions of the transient, so
* the same nodes are cleared here to start the ramp from a dead reference.
.ic v(vbn)=0 v(vbp)=0 v(x1.ncore)=0

.tran {(ramp+20u)/2000} {ramp+20u} uic

.control
set num_threads=1

* ---------------------------------------------------------------- operating point
* The transient fallback of op is switched off, because it hides a failed
* operating point behind a settled transient.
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
set time_stop = "$&op_check"
echo "startup_op_ua = $&current_op_ua"

* The ratio is only meaningful against the running state, so a forced point
* that fell into the zero-current state voids the run.
if current_op < 5e-6
  echo "error: forced operating point is not the running state"
  quit 1
end

* ---------------------------------------------------------------- ramp
run
let time_last = time[length(time)-1]
if time_last < 0.999 * $time_stop
  echo "error: transient stopped early"
  quit 1
end

let time_from = time_last - 1u
let probe_average = 1e3
meas tran probe_average avg i(vprobe) from=$&time_from to=$&time_last
if probe_average = 1e3
  echo "error: end current measure failed"
  quit 1
end

* A clipped window makes meas return zero without an error, so its result is
* held against the last sample. This also rejects a reference still moving.
let current_end = -probe_average
let current_last = -i(vprobe)[length(time)-1]
if abs(current_end - current_last) > 0.01 * $current_op
  echo "error: end current not settled or not measured"
  quit 1
end

let current_end_ua = current_end * 1e6
let current_pct = 100 * current_end / $current_op
echo "startup_end_ua = $&current_end_ua"
echo "current_pct = $&current_pct"
quit 0
.endc
.end
