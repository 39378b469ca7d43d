* ============================================================================
* bench_top.spice  resonator testbench around the whole readout
* ============================================================================

* The resonator and its source are the only ideal parts besides the supply. The
* source EMF is set so that Vin carries vinpk at the excitation frequency, and a
* sine that starts at zero is the excitation start (t = 0).

.subckt bamir_bench vdd vss vdc1p vdc1n vdc2p vdc2n
+ rtx=20 freq=30e6 excite=1 polarity=1 cload=10p ctx=9.4p

* ---------------------------------------------------------------- resonator
.param ltx  = 3u
.param rl   = 50
.param rsrc = 50
.param vinpk = 0.1
.param xtx  = {6.283185307*freq*ltx - 1/(6.283185307*freq*ctx)}
.param emf  = {excite*vinpk*sqrt((rtx+rl+rsrc)**2 + xtx**2)/sqrt((rtx+rl)**2 + xtx**2)}

Vsrc  src   vss  SIN(0 {emf} {freq} 0)
Rsrc  src   vin  {rsrc}
Ltx   vin   coil {ltx}
Ctx   coil  tune {ctx}
Rtx   tune  vout {rtx}
Rl    vout  vss  {rl}

* ---------------------------------------------------------------- polarity pins
Vpol   pol_drive   vss {vdd*polarity}
Vpoln  poln_drive  vss {vdd*(1-polarity)}
Rpol   pol_drive   pol   1k
Rpoln  poln_drive  pol_n 1k

* ---------------------------------------------------------------- readout and loads
Xtop  vdd vss vin vout pol pol_n vdc1p vdc1n vdc2p vdc2n bamir_top
Cl1p  vdc1p vss {cload}
Cl1n  vdc1n vss {cload}
Cl2p  vdc2p vss {cload}
Cl2n  vdc2n vss {cload}
.ends bamir_bench
