* ============================================================================
* bench_top.spice  resonator testbench around the whole readout
* ============================================================================

* The resonator and its source are the only ideal parts besides the supply. The
* source EMF is set so that Vin carries vinpk at the excitation frequency, and a
* sine that starts at zero is the excitation start (t = delay).

.subckt bamir_bench vdd vss vdc1p vdc1n vdc2p vdc2n
+ rtx=20 freq=30e6 excite=1 delay=0 polarity=1 flip=1 cload=10p ctx=9.4p
+ en_start=1 wake=1n enable=1 fall=1 rise=2

* ---------------------------------------------------------------- resonator
.param ltx  = 3u
.param rl   = 50
.param rsrc = 50
.param vinpk = 0.1
.param xtx  = {6.283185307*freq*ltx - 1/(6.283185307*freq*ctx)}
.param emf  = {excite*vinpk*sqrt((rtx+rl+rsrc)**2 + xtx**2)/sqrt((rtx+rl)**2 + xtx**2)}

Vsrc  src   vss  SIN(0 {emf} {freq} {delay})
Rsrc  src   vin  {rsrc}
Ltx   vin   coil {ltx}
Ctx   coil  tune {ctx}
Rtx   tune  vout {rtx}
Rl    vout  vss  {rl}

* ---------------------------------------------------------------- control pins
* en starts at en_start, moves to enable over 10 ns at wake, falls at fall
* and rises again at rise. pol and pol_n swap at flip.
.param pol_end = {1 - polarity}
Vpol   pol_drive   vss PWL(0 {vdd*polarity} {flip} {vdd*polarity} {flip+10n} {vdd*pol_end})
Vpoln  poln_drive  vss PWL(0 {vdd*pol_end} {flip} {vdd*pol_end} {flip+10n} {vdd*polarity})
Ven    en_drive    vss PWL(0 {vdd*en_start} {wake} {vdd*en_start} {wake+10n} {vdd*enable}
+                          {fall} {vdd*enable} {fall+10n} 0
+                          {rise} 0 {rise+10n} {vdd*enable})
Rpol   pol_drive   pol   1k
Rpoln  poln_drive  pol_n 1k
Ren    en_drive    en    1k

* ---------------------------------------------------------------- readout and loads
Xtop  vdd vss vin vout pol pol_n en vdc1p vdc1n vdc2p vdc2n bamir_top

* en_n and rel_n start from the levels that en_start gives them. Left to
* gmin stepping, the enable inverter passes through mid-supply with every
* switch of the extracted core half on: the operating point then takes about
* a minute, and at fast_hot it ended where the transient could not start.
.nodeset v(xtop.en_n)={vdd*(1-en_start)} v(xtop.rel_n)={vdd*(1-en_start)}
Cl1p  vdc1p vss {cload}
Cl1n  vdc1n vss {cload}
Cl2p  vdc2p vss {cload}
Cl2n  vdc2n vss {cload}
.ends bamir_bench
