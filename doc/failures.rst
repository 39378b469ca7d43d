==========================
BAMIR design failures
==========================

Each failure met while the design was developed is listed with its cause
and its fix, by block. The figures come from block testbench runs at tt
(unless a corner is named) on the versions of the cells that showed the
failure, so no target reproduces them now. Items 5.4 and the converter
headroom item 2.3 were found with ``signoff run signoff/bamir.toml``.

1 Reference
===========

1.1 Unit current out of range at slow_cold
   With 10 uA at tt the unit current fell to 7.3 uA at slow_cold, because
   the rppd corner and temperature move it by about -17% and -12%. The core
   resistor was shortened to 60 um, which gives 10.4 uA at slow_cold,
   13.8 uA at tt and 19.3 uA at fast_hot.

1.2 vcm_hi too high
   The weak-inversion diode of the vcm_hi leg was first stacked on vcm_lo.
   Body effect at a 1.4 V source raised its Vgs to about 1.0 V and vcm_hi to
   2.70 V. The diode now sits in its own leg on a unit diode from vss, with
   a small rppd margin.

1.3 Core started without its start-up leg
   In simulation the core started on its own during the supply ramp,
   because vbp lagged vdd. The planted fault could not be caught. vbn is now
   decoupled to vss and vbp to vdd, which holds both gate lines at their off
   levels, so the core depends on the start-up leg.

1.4 Start-up stalled at slow_cold
   A start-up leg driven from a tap of the vcm_ref divider turned off at
   vbn of about 0.5 V and left pA currents charging 2 pF. It was replaced by
   a weak PMOS pull-up, a unit sink and an injector that pulls vbp down while
   vbn is low.

1.5 Ramp started from the forced point
   With ``uic`` ngspice took the ``.nodeset`` values as initial conditions of
   the transient, so vbp started at 1.8 V. An ``.ic`` of zero on the same
   nodes starts the ramp from a dead reference.

1.6 Failed operating point hidden by the transient fallback
   With the fault applied the forced operating point failed and silently
   became a transient operating point in the zero-current state. The start-up
   testbench switches the fallback off (``optran``) and fails on a forced point
   below 5 uA.

2 Converter
===========

2.1 LO phase lag through the crossbar
   At vcm_hi only the PMOS of each transmission gate conducts, so the LO path
   lagged the rf path by 5 degrees. The LO crossbar PMOS was doubled and the
   LO coupling capacitor raised to 4 pF, which leaves -3.3 to -4.4 degrees.

2.2 Gain below target at fast_hot
   The splitter gain is 0.707 to 0.710 at fast_hot against the 0.72 target.
   Body effect sets the ceiling. Raising gm R_S from 10 to 13 moved the gain
   by 0.0003 only, so it was left at 10. The gain is common to both channels.

2.3 Splitter in triode at fast_hot
   The splitter was sized for a 10 uA unit current, but the reference gives
   13.8 uA at tt and 19.3 uA at fast_hot, and the drop on R_D and R_S grows
   with it. At fast_hot the splitter had 0.24 V across it, its gain fell to
   0.53 and the calibrated error reached 4.6% of reading. The splitter now
   runs at 32 Iu with a replica leg of 2 Iu into 16 R_S, which leaves 0.85 V
   across it at fast_hot and brought the error to 0.5%.

2.4 Splitter in triode at fast_hot and 3.0 V
   The crossing of the ff process and 85 C with a 3.0 V supply left 0.34 V
   across the splitter, because the drop on R_D and R_S grows with the unit
   current. The calibrated error reached 2.98% of reading there. R_D and R_S
   were shortened from 19 um to 14 um with the replica resistor, which leaves
   about 1 V across the splitter and gives 0.04% at the same crossing
   (``signoff sim benches/crossings.toml readout --corner fast_hot_3v0``).
   The converter gain fell from 0.69 to 0.67 with gm R_S.

2.5 A faster LO crossbar moved the effective phase the wrong way
   The LO path lagged the rf path by 3.4 to 5.3 degrees at the converter
   outputs, so the LO crossbar NMOS was widened from 4u to 32u. The effective
   phase from ``make phase`` went from -2.1 to -5.3 degrees at tt instead,
   because the multiplier's tail nodes delay the rf current by more than the
   converter delays the LO. The NMOS was narrowed to 2.5u, which gives -0.9
   to +0.7 degrees with the drawn core. With 2u the drawn core reached +1.7
   degrees at slow_cold.

3 Multiplier
============

3.1 Low conversion gain with plain loads
   The output common mode must stay 0.3 V above vcm_hi at 3.0 V, which
   limited rppd loads to a 40 mV output at 100 mV rf. PMOS sources now carry
   80% of the tail current, so the loads are five times larger.

3.2 Compression from the PMOS sources
   With a Vsd of 0.38 V against a Vdsat of 0.29 V the PMOS sources gave
   0.83% compression. They were made 128u/1u, with a Vdsat of 0.18 V.

3.3 Quad output conductance rectified the 2f swing
   The 0.45 um quad has about 31 uS of output conductance against 42 uS of
   load, which gave 0.23% compression. A 2 pF capacitor across the outputs
   brought it to about 0.07%.

3.4 A deeper weak-inversion quad unmasked rf-pair compression
   Doubling the quad width removed an expansion that had been cancelling the
   rf-pair compression (0.12% became 0.22%). Flatness has opposite signs at
   slow_cold and fast_hot, so it is checked at both.

3.5 rf-pair compression at fast_hot
   With R_E = 10 kohm the compression was 0.15% at fast_hot. R_E = 14 kohm
   (9% modulation) gives 0.087%, at about 25% less gain.

3.6 DC output below target
   The multiplier gives about 79 mV at 10 ohm against the 100 to 200 mV
   target. A 1.3 times larger load raises the gain by about 25%, but moves the
   slow_cold flatness to 0.122%, past the 0.1% target, so the load was kept.

3.7 Linearity recorded at the wrong bias
   The linearity testbench first biased the cells from ideal 10 uA sources
   and ideal vcm_lo and vcm_hi, and read 0.013% flatness at tt. The reference
   gives 13.8 uA at tt, and with bamir_ref as the bias source the gain expands
   by 0.27% at tt, 0.35% at slow_cold and 0.17% at fast_hot
   (``make mixer-linearity``). The testbench now uses bamir_ref. The
   multiplier has not been re-sized for the higher current yet.

3.8 Tail sinks expanded the gain
   The NMOS tail sinks of the rf pair sat 40 to 60 mV above their saturation
   voltage, so their output conductance moved with the 70 mV source swing.
   Driven from ideal sources at 1 MHz and 30 MHz alike, the rf pair alone
   expanded by 0.27% from 62.5 to 100 mV, and the expansion grew with the
   degeneration resistor. An ideal tail current removed it. The sinks were
   replaced by rppd source resistors to vss, whose current is set by a
   replica leg in bamir_ref.

3.9 Load current set by a difference of mirrored currents
   The PMOS bleed sources carried 8 Iu of the 10 Iu tails, so mirror
   mismatch moved the load current by tens of percent, the output common
   mode by up to 90 mV and the bleeds' headroom from 0.28 to 0.41 V at
   slow_cold. The channel with less headroom lost gain in the cold and
   error_mismatch reached 5.69%. The loads are now PMOS diodes for the common
   mode through the rppd load pair, which holds each PMOS about a threshold
   out of triode on every sample (``make op-margins``).

3.10 Quad output conductance as large as the load
   A 0.45 um quad device had 40 uS of output conductance at 66 uA, and two of
   them loaded each output against 42 uS of load, so the gain followed the
   quad's DIBL. The quad was made 1 um long.

3.11 Quad offset against the signal
   With 2 Iu in each quad pair, the quad offset at the multiplier output had
   a sigma of about 25 mV against 156 mV of signal, which would put the
   filter output offset near 80 mV. A PMOS bleed now feeds each quad tail, so
   the quad carries less current while the rf signal current is unchanged.

3.12 Too much bleed compressed the gain at slow_cold
   With 1 Iu of bleed a side (1 Iu in each quad pair) the flatness from 62.5
   to 100 mV was 0.126% at slow_cold, and 1.25 Iu gave 0.15%, because the
   quad's source impedance rises as its current falls and the tail node's
   capacitance takes a current-dependent share of the signal. The bleed was
   set to Iu/2 (0.100%). Once the output capacitors ran to cmid (section
   3.15) the same bench read 0.072%, and the bleed was raised to 0.75 Iu
   (0.083%), both on the schematic with single-polarity gains.

3.13 A large 2f capacitor slowed the output
   The 2 pF across the outputs of the first cut put a pole near 1 MHz with
   the larger loads of the new multiplier. It was reduced to 0.22 pF, which
   leaves the pole near 6 MHz.

3.14 vcm_hi raised by body effect in a stacked replica
   A replica leg that stacked a quad diode on the vcm_lo node put vcm_hi at
   2.1 V, because the quad diode's source sat at 1.2 V. The quad diode now
   stands on its own rppd resistor, which puts vcm_hi near 1.6 V at tt.

3.15 Common-mode loop of the loads with little margin
   With one capacitor across the outputs, the PMOS loads' loop through cmid
   had 37 degrees of margin at 26 to 31 MHz, and the output common mode
   carried 32 mV pp of ripple at slow_cold. The capacitor is now two, from
   each output to cmid, which closes the PMOS gates to the outputs at high
   frequency. The peaking of the output common mode against an rf common
   mode fell from 11 dB to 2.7 dB (``make mixer-cm``).

4 Filter OTA
============

4.1 CMFB bypass capacitors had no effect
   With a 1 Iu CMFB load and 52 kohm sense resistors the CM loop crossed
   0 dB at 5.7 MHz, far below the sense pole, and removing the bypass
   capacitors moved its margin by 1 degree. The CMFB share was raised to
   2 Iu of 3 Iu per side and the sense resistors to 150 kohm with 0.5 pF
   bypass, so the loop crosses at 8 to 12 MHz and the bypass is worth about
   24 degrees.

4.2 Unity-gain bandwidth too low with Cc = 1.3 pF
   Riso loads the second stage at high frequency, which weakens the Miller
   multiplication, and the bandwidth was 16 MHz with 20 pF beyond Riso.
   Cc = 1.0 pF gives at least 24 MHz at every corner.

4.3 Loop probe oriented the wrong way
   The first probe read a loop gain of 0.5 at DC. The formula was checked on
   an ideal two-pole loop. The probe's voltage source runs from the load side
   to the OTA output, and the current is injected into the load-side node.

4.4 f0 window wider than the passive corners allow
   rppd and cap_cmim each move by about 10% at the corners, so f0 spreads by
   a factor of 1.49, while the 0.85 to 1.2 MHz target allows 1.41. The lower
   bound was kept, because settling depends on it, and f0 reaches 1.29 MHz at
   fast_hot. The 60 dB at 60 MHz that the upper bound protects still holds.

5 Testbenches
=============

5.1 A measure outside the simulated window read zero
   ngspice's ``meas avg`` over a window beyond the stop time returns 0 with
   no error. The linearity and start-up testbenches check that the transient
   covers the window and that the result agrees with the last sample.

5.2 Parameter pi undefined
   ngspice does not define ``pi`` in ``.param`` expressions without a
   compatibility mode, so the resonator's reactance failed to evaluate. The
   testbench writes 2 pi as a number.

5.3 Supply current printed twice
   A measure named like the printed figure echoed its own raw value (in A,
   negative) under the same name. The measure now has its own name.

5.4 Gear integration moved the channel ratio
   With Gear integration and a 0.5 ns maximum step an ideal readout read
   20.24 ohm at 20 ohm (tests/cases/standin_top.spice), because Gear's
   numerical damping at 30 MHz (w h = 0.094) treats Vin and Vout differently.
   Trapezoidal integration reads 20.000 ohm at the same step, so every
   transient testbench uses it. The calibrated error at tt rose from 0.44% to
   0.65% of reading with the change, which is the more accurate figure.

5.5 Operating point of the whole circuit failed
   With gmin and source stepping off the operating point of the whole
   circuit did not converge. The op testbench allows both, keeps the
   transient fallback off, starts the reference from a ``.nodeset`` and fails
   when vbn shows the zero-current state.

5.6 Mismatch samples follow the netlist
   The same seed draws other values once devices are renamed or renumbered,
   so the filter offsets on the five samples changed from up to 76 mV to up
   to 32 mV when the blocks moved into bamir_core. Every mismatch figure in
   the documents names the netlist that made it.

5.7 A crash read like a missed row
   ``signoff sim`` exits 1 for a missed row and for a crash alike. Each make
   target that records a run therefore checks that every run printed its
   figure.

5.8 Whole run of 46 minutes with the drawn core
   Magic writes every finger as a device of its own, so the extracted core
   held 530 MOS against 60 in the schematic, and a 3 us whole-circuit
   transient took 98 s instead of 15 s. ``signoff run signoff/bamir.toml``
   took 46 minutes. bamir/fingers.py merges parallel fingers into
   multi-finger devices (36 s a transient, the channel ratio unchanged within
   0.002%), the readout takes its excitation-off outputs from the operating
   point, and it reads 10 and 30 ohm only. The same run then took 14
   minutes.

5.9 signoff extract handed back the configured netlist
   Once the configuration named the merged netlist as the extraction,
   ``signoff extract`` wrote that netlist back instead of Magic's, and failed
   on a fresh tree where it did not exist yet. ``make extract`` takes Magic's
   netlist through a copy of the configuration without the extracted key.

5.10 Linearity testbench timed out at slow_cold
   The linearity testbench runs eight 3 us transients, and at a 0.1 ns
   maximum step slow_cold had not finished after 30 minutes, nor had the
   two ss crossings. The step is now 0.25 ns, still over 130 points a
   period at 30 MHz, and the testbench has a 90 minute limit. slow_cold
   then took 15 minutes on one thread, and the flatness at the ff crossings
   moved by less than 0.0001% against the 0.1 ns step.

5.11 Nominal operating points printed no figures
   ``make op-margins`` read the figures with a pattern that knew only a
   lower-case exponent, which the mismatch samples happened to print. The
   nominal runs print an upper-case one, so the target stopped with "printed
   no figures" rather than passing them by. The pattern takes both cases.

6 Layout
========

6.1 ThickGateOx spacing between PCells
   Neighbouring PCells' ThickGateOx shapes were 0.06 um apart (TGO.e, 46
   hits). One ThickGateOx rectangle now covers all MOS rows.

6.2 Via pads wider than their buses
   0.4 um via pads on 0.3 um Metal2 buses left notches (M2.b). Buses are as
   wide as the pads, and supply buses along a tie are 0.8 um.

6.3 Via cuts off the grid
   Cuts came out 0.185 or 0.195 um wide (V1.a) because the corners of an
   off-grid centre were snapped one by one. The centre is snapped first.

6.4 Tie vias too close to supply vias
   A tie's own vias sat too close to the supply vias above it (V1.b). They
   were removed, because the supply lines land on the tie's Metal1.

6.5 NWell and ThickGateOx short of the ntap
   At the PMOS source row's ntap1 the NWell reached 0.5 um and the
   ThickGateOx 0.1 um beyond the tie (NW.e1, TGO.a). Both now reach 1.0 um.

6.6 Supply trunks shorted
   After the supply trunks were widened to 1 um, a second trunk table put
   them back on a 1 um pitch and vdd touched vss. DRC was clean, because both
   are on one layer, and LVS reported the two ports shorted. The script keeps
   a single trunk table.

6.7 Tie row drawn in the wrong place
   A new start parameter of the row helper shadowed a local of the gate bar
   code, so every row's tie was drawn at the wrong x. LVS still matched,
   because ties are wires, and only the latch-up rules of the DRC deck (LU.a,
   LU.b) found it. The parameter was renamed, and an XOR against the previous
   GDS showed the other rows unchanged.

6.8 Source node capacitance
   The first multiplier floorplan put 38 fF on each rf source node, 17 fF of
   it coupling between src_a and src_b. Placing the source resistor array
   beside the rf pair brought each node to 19 fF with 2.4 fF of coupling.

6.9 Lopsided coupling between tails and outputs
   The first bus order gave 35 fF from tail_a to mixn against 6 fF from
   tail_b to mixp. The order mixp, tail_a, tail_b, mixn balances the halves.

7 Model
=======

7.1 Step residue of 0.75% from the coupling capacitors
   The first channel deck stepped the multiplier rf gates through sources in
   series with the converter outputs. The gate charge moved the coupling
   capacitor nodes, whose 1 Mohm bias then decayed over about 2 us, so the
   residue at 3 us read 0.75% where the settle testbench gives 0.002%. The
   step now enters at the filter input, between the level shifter and the
   MFB network, and the residue reads -0.0008% at tt.

7.2 Noise spectra written from the wrong plot
   The channel deck picked each noise spectrum by plot name. The numbering
   of ngspice's noise plots depends on the analyses run before them, so the
   names were off by one and no spectrum was written. Each spectrum is now
   taken with ``setplot previous`` right after its noise run, and a missing
   file stops the model.

7.3 Reading weight aliased on the noise grid
   The weight sin^2(pi f 3 us) of a polarity half-difference swings every
   333 kHz, faster than the 20 points a decade of the noise runs above
   3 MHz. Integrated on that grid, a flat test spectrum came out 7% high.
   The spectra are now interpolated onto a grid of 100 points per swing
   before the weight is applied.

7.4 Fourier window one sample short
   The multiplier record was cut by comparing float times, which dropped the
   first sample of the window. A 0.1 V test sine then read 0.0701 V. The
   window is now taken by sample count on the fixed step.

7.5 Fault patch without its first lines
   The isolation-resistor fault patch was regenerated by a shell line that
   read its old first lines from the file it was writing, so the redirection
   emptied the file first and the patch lost the lines that say it is a
   deliberate test bug. signoff refused it in the faults group. The lines
   were put back.

7.6 Converter noise counted at baseband
   The first channel deck held the LO static behind the real converters, so
   their baseband noise (the 700 kohm input bias and the coupling bias
   resistors, and reference noise through the splitter gate) passed straight
   to the filter output. In the circuit that noise is mixed up to 30 MHz and
   filtered. It put 49% of the output noise in the reference and gave
   noise_sigma 0.178 ohm at tt. The converters are now left out of the
   channel deck, and their rf output noise is taken at 30 MHz and mixed
   down, which gives 0.141 ohm.

8 Power-down
============

8.1 Clamp release timed from the unit current
   The first release delay charged 9.6 pF from a unit PMOS on vbp. While the
   reference started, vbp fell 0.8 V below its final level, so the delay
   node charged four times too fast and the clamps let go at 0.41 us, with
   vcm_hi at 0.67 V of its 1.62 V. The LO nodes were left 392 mV apart at
   5 us and the filter outputs 465% off their final values (wake testbench,
   tt, schematic core). The delay is now an rppd and cap_cmim RC switched by
   en_n, which does not depend on the reference.

8.2 Reference too slow for a release before 2 us
   With the RC release at 1.28 us and the core at 2 Iu, vbp was still
   1.3 mV off at the release, which left the splitter gate bias 9.5 mV
   high. The splitter current then drifted after the release, its drain and
   source moved in opposite directions, and the LO nodes ended 4.4 mV apart
   at 5 us, with channel 2 0.148% off its final value. The core now runs at
   4 Iu and settles within 1 us, and the release is at 1.46 us at tt.

8.3 vcm_hi charged through the LO coupling capacitors
   While clamped, vcm_hi carries the four 4 pF LO coupling capacitors of the
   two converters, about 25 pC. A single unit replica leg left the line far
   below its level at the release, and with the boost leg removed in a copy
   the filter outputs were 83% short at 5 us (slow_cold). A permanent leg of
   4 Iu fixed it but took the energy per reading to 65.2 nJ. A second leg of
   3 Iu switched on only while the converters were clamped gave 64.3 nJ, but
   with the leg off its source and diode nodes floated, and the operating
   point failed at tt (gmin and source stepping both failed), so every
   testbench at tt started from a transient operating point and the settle
   row read 0.153%. The permanent 4 Iu leg is kept; the energy per reading
   is brought under 65 nJ by the vcm_ref divider (item 8.9).

8.4 Splitter gate without its clamp
   A copy without the gate clamp XM13 left the splitter gate on its 700 kohm
   bias resistor at wake-up. The gate was still far from its bias at 5 us
   and both outputs read 108% off their final values at slow_cold. The clamp
   stays.

8.5 Start-up switch fault below the limit
   The planned power-down fault left out the start-up leg's supply switch
   XM24. The nstart pull-down XM25 then holds the injector off and only the
   weak pull-up XM5 conducts, 0.86 uA at tt and 0.96 uA at fast_hot, which
   the 1 uA row does not catch. The planted fault now bypasses the level
   shifters' drain switch, which draws 156 uA with en low.

8.6 Supply level read as a variable
   The energy and wake testbenches first took the supply as ``$&vdd`` in
   their control sections, where vdd is a parameter and not a vector, so the
   energy figure was empty. Both now read v(vdd).

8.7 Wake-up rows missed after three attempts
   wake_lo_balance and wake_settling are still missed at slow_cold with the
   drawn core extracted (wake testbench, ``signoff sim signoff/bamir.toml
   wake --corner tt,slow_cold,fast_hot``). wake_settling is met in the kept
   design. The LO pair is within 0.02 mV
   while shorted, but about 0.9 mV apart right after the release, and the
   difference decays with the 1 Mohm LO bias resistors and about 5 pF. The
   rf gates keep what vcm_lo had at the release and relax with 2 us. The
   attempts are given in the following table, at fast_hot, tt and
   slow_cold where three figures are given, each from the wake testbench with the core as the schematic
   (attempts 1 to 3) or extracted (kept design).

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Release
        - LO balance at 5 us
        - Settling at 5 us
      * - 1, delay charged from vbp, core at Iu (item 8.1)
        - 0.41 us at tt
        - 392 mV at tt
        - 465% at tt
      * - 2, RC delay, core at 2 Iu, replica legs 2 and 4 Iu (item 8.2)
        - 1.28 us at tt
        - 4.4 mV at tt
        - 0.148% at tt
      * - 3, core at 4 Iu, RC delay lengthened, permanent 4 Iu vcm_hi leg
        - 1.28, 1.58, 1.93 us
        - 0.54, 0.55, 0.52 mV
        - 0.048, 0.080, 0.091%
      * - 3 Iu vcm_hi leg only while clamped, release 1.46 us at tt
        - 1.18, 1.46, 1.79 us
        - 0.41, 0.63, 0.80 mV
        - 0.037, 0.059, 0.111%
      * - Kept, attempt 3 with the release at 1.46 us at tt, extracted
        - 1.18, 1.46, 1.79 us
        - 0.78 to 0.84 mV
        - 0.024 to 0.076%

   The leg switched only while clamped was dropped for the operating point
   failure of item 8.3. The kept design met wake_settling and wake_release,
   and wake_lo_balance stood in signoff/pending until item 9.7.

8.8 Operating points lost in gmin stepping through the enable inverter
   With en tied high, every operating point still began from 0 V on en_n
   and rel_n. Newton's first step was singular, and during gmin stepping the
   enable inverter passed through mid-supply with the switches of both
   extracted cores half on. The OTA testbench's seven operating points took
   about a minute each (7 min 55 s for the five loads at tt, against 1 min
   before the power-down switches), and two of its runs passed CI's
   30-minute time-out. At fast_hot the 10 ohm run of the agreement
   testbench converged to a point from which the transient could not start
   (time step too small on pol at 5 ps). The testbenches now give en_n and
   rel_n a .nodeset at the level that en sets: the OTA testbench takes
   1 min 3 s at tt, and the fast_hot 10 ohm run reads 0.2117 V on
   channel 1 in 51 s. The OTA outputs' operating point moved by 13 uV
   (1.641724 V before, 1.641737 V after, tt). The first pytest run after
   the change failed 15 testbench tests, because the stand-in top of
   tests/cases had no en_n node for the .nodeset to name, and ngspice
   stopped on the .nodeset line; the stand-in now makes en_n from en.

8.9 Energy per reading over its target
   With the permanent 4 Iu vcm_hi leg of item 8.3 the reading took 65.22 nJ
   at tt against 65 nJ (energy testbench, extracted core). The vcm_ref
   divider drew 20 uA through 160k; it now has 640k of narrower and longer
   rppd units and draws 5 uA, which gives 64.86 nJ. Its decoupling capacitor
   was first left at 1.9 pF: vcm_ref then settled with 0.3 us after en
   rose, and the LO pair of the Vout converter read 1.18 mV apart at 5 us
   instead of 0.83 mV (wake testbench, tt). With 0.5 pF the divider settles
   in 80 ns as before and the LO pair reads 0.83 mV.

8.10 CI over its time with the power-down testbenches
   With the fixes of item 8.8, ``make check`` still took 36 min 19 s of
   wall time and 233 CPU minutes on 8 cores, against 30 min and 200 CPU
   minutes. Sampling the simulator processes showed the OTA testbench at
   about 1.6 CPU minutes a run and the model's multiplier runs next. Every
   operating point with the extracted core began with a singular matrix,
   reported at a node between two series rppd segments, and went on to gmin
   stepping. All testbenches that simulate the extracted core now set a
   pivot tolerance of 1e-18: the five OTA runs at slow_cold took 57 CPU
   seconds instead of about 8 CPU minutes, the fast_hot 10 ohm readout run
   22 s instead of 50 s and the wake testbench at tt 1 min 16 s instead of
   2 min 40 s, each with the same figures (wake_lo_balance 0.829051 against
   0.829049 mV, the OTA margins to the printed digit).

8.11 LO nodes released below vcm_hi at 85 C and 3.0 V
   At ff, 85 C and 3.0 V with bcs passives the clamps let go 1.24 us after
   en rose, while vcm_hi, which charges the four LO coupling capacitors
   through the 4 Iu replica leg with a time constant of about 0.37 us, was
   still 0.11 V short. The LO nodes were left about 0.1 V below it and
   relaxed through their 1 Mohm bias resistors, and both outputs read 0.185%
   and 0.191% off the mean over 31.5 to 32 us at 5 us (wake testbench, run
   to 32 us, every block drawn). The testbench had taken its final value at
   10 us, on the tail, and ran only at the three corners, which have 3.6 V
   at 85 C; it now takes it over 21.5 to 22 us, 20 us after the excitation
   starts, and wake_settling_fast_hot_low_supply holds fast_hot at 3.0 V.
   The attempts are given in the following table, each from the wake
   testbench with the other blocks extracted.

   .. list-table::
      :header-rows: 1

      * - Attempt
        - fast_hot, 3.0 V
        - Other figures
      * - 1, 8 Iu replica leg on vcm_hi while clamped, switched in its
          drain (schematic reference)
        - 0.004%
        - The drain's step at the release kicked vbp through the leg's
          gate; LO pair 0.48 mV apart at 5 us at tt, against 0.28 mV
      * - 2, the same leg switched at its gate, and disconnected before
          rel_n falls (schematic reference)
        - 0.0064%
        - 0.075% at slow_cold and at ss, 85 C, 3.0 V with wcs passives
      * - 3, a 10 Iu leg, drawn
        - 0.012%
        - 0.101% at ss, 85 C, 3.0 V with wcs passives, then 0.094% with
          the converter's rel_n line shielded (below); the operating points
          failed (below)
      * - Kept, attempt 3 joined through a PMOS on rel
        - 0.013%
        - 0.098% at ss, 85 C, 3.0 V with wcs passives

   Once the LO side was settled, the rf side set the miss at ss, 85 C and
   3.0 V, where the release comes last. The converter's rel_n Metal4 line
   to XM13 ran under XC2 and put 3.7 fF on rf_pos (0.93 fF on rf_neg), and
   vcm_lo was still about 5 mV short at the release; the rf nodes then
   relaxed through their 400k bias resistors with about 1.2 us. With that
   coupling moved to vss in a copy of the extraction the crossing read
   0.075% instead of 0.101%. The line now runs as a narrow Metal2 line under
   vss on Metal3 and Metal4, which leaves 1.7 fF. A 4 Iu replica leg on
   vcm_lo as well read 0.066% (schematic reference) and is not kept. The
   first drawing of the 10 Iu leg ran its gate bus beside vbp's and its
   resistor's bus beside nquad's (15 and 19 fF), and the release kicked vbp
   by 2 mV and vcm_hi by 16 mV; the leg's source now has a row of its own,
   its resistor's bus lies below vss, and its trunks stand first in the
   channel.

   With the leg joined to vcm_hi through a transmission gate on nrel1 and
   nrel2, the CI run failed: the OTA testbench's operating point at
   slow_cold with 5 pF failed gmin stepping, source stepping and the
   transient start, and most other runs fell back to the transient start,
   which took the run to 35 min and 223 CPU minutes. In copies of the
   extracted reference the operating point converged as before the leg
   with either the leg's source or its switch left out, or with the switch
   on rel, which stays high in every operating point with en high. The leg
   now joins vcm_hi through a PMOS alone on rel, and its gate goes to vdd
   at rel_b, one inverter later, so that it leaves vcm_hi before its source
   turns off. The figures of the kept design are from ``make
   wake-crossings`` on 0645151, with a 1 ns step (item 10.18). At ss,
   85 C and 3.0 V the row keeps 2% of margin, which the rf side sets.

9 Noise
=======

9.1 Operating point lost with the quads at 0.75 Iu
   With the loads of noise attempt 3 as plain 66k resistors to vdd, the
   multiplier outputs sat at vdd less 0.68 V, 0.2 V above the PMOS loads'
   level. The level shifters then set the OTA input common mode 0.2 V
   higher, the OTA tail source was left 158 mV out of triode at slow_cold
   with bcs passives (302 mV before), and the operating point of the op
   testbench failed at tt (gmin and source stepping both failed, schematic
   core). A shared 10k rppd (XR7) from the loads' midpoint to vdd dropped
   0.2 V more for the common mode only, and the operating point then
   converged at all seven corners and crossings.

9.2 Operating point lost with the en_n .nodeset
   With series LO resistors in the converter, the model's converter run at
   the calibration point of slow_cold failed its operating point: Newton,
   gmin and source stepping all failed. The same run converged in 3 s
   without the .nodeset on en_n, or with rel_n's alone. Every testbench
   operating point now falls back to a transient from a 1 us supply ramp
   (``optran 1 1 1 10n 3u 1u``) when the three steps fail. The fallback
   left 41 uV of offset on an otherwise symmetric circuit, against about
   1e-12 V from Newton, which is 0.01% of a 300 mV output.

9.3 Effective phase spread by a narrow LO crossbar
   The quads at 0.75 Iu delay the rf current by 2.1 degrees more in their
   tail nodes (8.6 against 6.5 degrees at tt). Narrowing the LO crossbar's
   PMOS from 16 to 9 um to delay the LO as much put the effective phase at
   -0.01, +1.29 and -0.49 degrees at tt, slow_cold and fast_hot (model,
   schematic), because the switch resistance moves with process and
   temperature. With the crossbar at 16 um and an 8 um rppd in series with
   each LO line the phase was -0.21, +0.54 and -0.48 degrees with the core
   extracted, and that is the form recorded as noise attempt 3.

9.4 Mixer output beyond its range with 95k loads
   The first cut of noise attempt 3 kept the output common mode with 95k
   loads. The conversion gain rose 1.8 times and the mixer output reached
   about 284 mV at 10 ohm against the 200 mV of the plan. The attempt was
   recorded with 66k loads, which keep it near 200 mV at slow_cold.

9.5 Multiplier flatness lost with the quads at 0.75 Iu
   Noise attempt 3 compressed the conversion gain by 0.122%, 0.209% and
   0.042% from 62.5 to 100 mV rf at tt, slow_cold and fast_hot
   (``make mixer-linearity``, core extracted), against the 0.1% target. The
   quad's source impedance rises as its current falls, and the tail node's
   capacitance, about 100 fF of it wiring, then takes a share of the rf
   current that moves with the signal. On the schematic at slow_cold the
   flatness was 0.070% with the quads at 1.25 Iu, 0.096% at 1.0 Iu, 0.145%
   at 0.75 Iu and 0.123% at 0.75 Iu with 50 um quads. At 1.0 Iu with 50 um
   quads it was 0.074%, but the reading sigma gained only 5% on attempt 2
   and wake_settling read 0.20%. Attempt 3 is not kept, and the quads stay
   at 1.25 Iu.

9.6 wake_settling missed with resistor loads
   Noise attempts 1 and 2 read wake_settling 0.105% and 0.117% at
   slow_cold (schematic). Both outputs were high at 5 us and fell by a
   further 0.2% by 10 us. The rf gates keep what vcm_lo had at the clamp
   release and relax on their 1 Mohm bias resistors, and the multiplier
   with resistor loads follows the rf pair's bias more closely than it did
   with PMOS loads. With 200k bias resistors on the rf lines the row read
   0.037% (attempt 2 with item 9.7, schematic), but band_error rose from
   158% to 418% at fast_hot, because the rf coupling's high-pass then sat
   at 0.3 MHz against the LO's 0.2 MHz and their phases parted at 10 MHz.
   With 400k the row reads 0.036% and band_error 163% (core extracted),
   and the LO crossbar's NMOS at 2.4 um puts the effective phase back at
   -0.41, +0.80 and -0.94 degrees at tt, slow_cold and fast_hot.

9.7 wake_lo_balance, fourth attempt
   Drift of the splitter current after the clamps let go moves its drain
   and source in opposite directions, and the LO pair follows through the
   4 pF coupling capacitors and relaxes with the 1 Mohm bias resistors.
   The LO bias resistors cut to 200k brought the pair within 0.29 mV at
   5 us, but wake_settling rose to 0.102% at slow_cold (schematic), since
   the LO lines then also follow vcm_hi's common-mode settling. A 400k rhigh
   across the pair (XR8) settles only the difference, within 1 us, and
   brings the pair within 0.25 mV at slow_cold (core extracted, with the
   rf bias of item 9.6). The row is met.

9.8 Quad margin check tripped by its own sentinel
   The op testbench took the smallest Vds - Vdsat of the quads from a start
   of 1 V and failed with "no quad margin measured" whenever every margin
   was larger. With resistor loads every quad is more than 1 V out of
   saturation at slow_cold (1.3 to 1.7 V, op testbench, schematic), so the
   run failed at a good operating point. The sentinel is now 1e6 mV.

9.9 Noise attempts run on the base commit's testbenches
   ``make noise-attempts`` first built each attempt from the whole tree of
   the commit before the attempts. The third attempt's model then failed at
   slow_cold, because those testbenches had no transient fallback for the
   operating point (item 9.2). Each attempt now takes only its cells from
   that commit and every testbench from the current tree, and the four runs
   were made again.


10 Drawing the readout
======================

10.1 LO dummy's bias line beside lo1n
   The first drawing of the LO dummy in the core closed its second row with
   the two tail sinks, so their vbn gate bus ran the length of the row next
   to the lo1n bus. The extraction put 18 fF between lo1n and vbn, and lo1n
   carried 157 fF of wiring against 141 fF on lo1p. The sinks now open the
   row at the centre line, where their bus is short, and the pair reads
   143.5 and 148.4 fF against 143.5 and 145.7 fF on lop and lon.

10.2 Fault patches out of step with their scripts
   The drain switch fault of the level shifters failed to apply once the LO
   dummy was drawn, because its context held the lines it replaced, and the
   crossed quad and start-up faults applied only with an offset or with
   fuzz (the start-up patch still showed a divider of an earlier version).
   Each patch was written again from its script as it stands, and every
   patch in tests/ now applies with no offset.

10.3 Bias line of the converter in two pieces
   The Metal2 line from XR1's bias end was registered only at its trunk and
   never reached the resistor, so LVS found two bias nets. The line is now
   stretched to the resistor end.

10.4 NWell enclosure of the taps
   KLayout's deck (NW.e1) requires NWell to enclose an ntap inside
   ThickGateOx by 0.62 um. The converter's wells were drawn 0.1 to 0.25 um
   past their ties and the reference's mirrored row about 0.6 um. Both are
   now drawn 0.7 um or more past them.

10.5 Metal notches and vias in the converter
   A 0.3 um Metal1 stub between a resistor contact and a via pad 0.09 um
   apart left notches (M1.b), and a tie's Via1 landed beside a strip's Via1
   on the same bus (V1.b). Stubs are now 0.4 um wide, and tie vias within
   0.8 um of a strip via are left out. The cell's half width was first
   taken at the MIM edge, not the Metal5 edge, so the plates stood 0.6 um
   past the Metal4 lines. It is now measured at Metal5.

10.6 Converter outputs unbalanced
   lop and lon first carried 14.25 and 13.06 fF, with 1.77 and 2.38 fF to
   vss, because the lop bus ran beside lo_pos and lo_neg and the lon bus
   beside vcm_hi. A second lo_pos and lo_neg bus below lon gives 14.23 and
   14.56 fF, with 1.63 and 1.91 fF to vss.

10.7 TopMetal1 spacing at the MIM arrays
   The MFB's plate landings were placed for a TopMetal1 inset of 0.51 um,
   but the kit's cmim PCell draws 0.34 um on a 59.9 um unit and 0.365 um on
   a 30.97 um unit, so 20 pads stood closer than TM1.b allows, and each C2
   landing met its plate only at a corner (TM1.a). The ring gaps were
   widened to 4.3 um, the inset is read from the PCell, and each corner
   joint is a full-width square. In the reference, landings in 3 um gaps
   came within 0.9 to 1.45 um of the neighbouring plates against 1.64 um,
   and now stand 1.2 um out from their own capacitor.

10.8 Resistor lengths compared by LVS
   The MFB's R3 was first drawn in six strips shortened to hold its value
   with the extra strip ends, and LVS refused it, because the summed length
   was 1.02% short of the netlist's. LVS compares a resistor's summed
   length within 1%, although signoff's own help says that resistor bodies
   are not compared. R3 is now fewer, longer strips, within 0.7% in length
   and 0.01% in value.

10.9 Finger merging refused a netlist with no MOS
   bamir/fingers.py stopped on the MFB's extraction, because it refused
   every netlist without a MOS. It now refuses only a netlist that names a
   MOS model and yields no device, and a netlist of passives is copied
   unchanged.

10.10 Circuit faults stopped before extraction
   ``signoff extract`` writes no netlist unless LVS matches, so the two
   circuit faults could not be moved into the layout scripts alone: the
   start-up leg left out of the drawing, or Riso drawn 0.75 um long, fail
   LVS and never reach a simulation. Each fault patch now changes the
   schematic with the drawing, so that the extracted block carries the
   fault and its row must catch it.

10.11 Clamp release delayed by the reference's own lines
   The first drawing of the reference released the clamps 54 ns later than
   the schematic at slow_cold (1.843 us against 1.789 us), because nrel1
   and nrel2, and ndly and nrel1, ran on neighbouring buses and trunks and
   loaded the weak first inverter (8.7 fF and 3.1 fF). With quiet lines
   between them the release is 1.828 us, of which about 20 ns is ndly's own
   37 fF.

10.12 rel_n beside the converter's coupling nodes
   With the drawn converter, wake_lo_balance read 0.72 mV at tt and
   wake_settling 0.089% at slow_cold (wake testbench), against 0.16 mV and
   0.014% before. The converter's Metal4 lines ran the whole cell width
   under the coupling capacitors, whose bottom plates are the coupling
   nodes, and rel_n's line put 5.6 fF on each LO node, 2.8 to 5.6 fF on
   each rf node and 3 fF on the splitter gate. Its fall at the release
   kicked the LO pair's common mode, which relaxes with 4 us, and the gate,
   whose relaxation through 700k unbalances the LO pair through the
   splitter. The runs that found it moved each coupling to vss in a copy of
   the extraction. Each crossbar's clamp bus now runs on Metal2 out to the
   rel_n spines under a vss line, and XM13's gate leaves the plate of XC1 on
   Metal2 before it meets its Metal4 line. The gate keeps 0.6 fF, which
   still moves the LO pair by about 0.12 mV at 5 us. A Metal3 vss strip over
   the bus under the plate took only 0.09 fF of it and was not kept.

10.13 Multiplier linearity bench without the ramp fallback
   With every block drawn, benches/mixer_lin.sp lost its operating point at
   the crossing of ss, -20 C and 3.6 V with wcs passives (``make
   crossings``): Newton, gmin and source stepping failed, and ngspice's own
   transient start stopped on a step too small, with the reference's nodes
   at NaN. Unlike the testbenches of item 9.2, this bench had no fallback
   of its own. It now falls back to the same transient from a 1 us supply
   ramp, with which the run converged at that crossing. Its gain is a
   half-difference of the two polarities, so the fallback's offset cancels.

10.14 Fault build lost the kit's PCell module
   In the first CI run with every block drawn, the build of the level
   shifters' drain-switch fault stopped in the kit's PCell library, which
   could not find /tmp/bondpad_code_pre.py: the library writes each
   preprocessed module to the temporary folder under a fixed name and
   deletes it once loaded, and the fault builds of five configurations run
   side by side started KLayout at the same time. The fault was counted as
   not caught, and bamir failed. ``make layout`` now gives KLayout a
   temporary folder inside its own tree (build/tmp).

10.15 CI at the edge of its CPU budget
   The same run took 27 min of wall time and 199.8 CPU minutes on 8 cores,
   against 30 min and 200. The five configurations each ran with all eight
   cores and each readout with four ngspice runs at once, so up to about 25
   runs shared the cores, and 24 copies of one readout run at once took 29%
   more CPU time each than 8 copies (42.5 s against 33 s). ``make signoff``
   now runs each readout's and model's runs one after another and gives
   bamir seven cores and each other configuration one.

10.16 CI over its budget on a slower machine
   The CI run on 4fa2249, the same design and shares as item 10.15, took
   32 min 37 s and 215 CPU minutes, against 23 min and 152 before. The
   machine itself had slowed: one readout run that took 33 s of CPU time
   took 45 to 54 s alone on the idle machine the same hour. Every
   configuration now runs ngspice with KLU in place of Sparse ([spice]
   options). On the readout, settling, common-mode and wake runs at tt,
   taken from that CI run, KLU gave the same figures to five digits or
   more with 16 to 23% less CPU time. ngspice has no .noise with KLU, which
   stopped the model's block runs in the first CI run with it (1b8bc9d), so
   the model takes KLU off its header and runs on Sparse.

10.17 Filter fault lost to the OTA testbench's operating point
   In the CI run on ce1ec3e, with the vcm_hi boost leg drawn, the copy with
   the shortened Riso could not start the OTA testbench at fast_hot: Newton,
   gmin and source stepping failed and so did ngspice's own transient start,
   so ota_pm_differential gave no value and the fault counted as not caught.
   Without the fault the same runs fell back to the transient start and
   passed. The OTA testbench now falls back to the transient from a 1 us
   supply ramp that the other testbenches use; in a copy with the fault it
   read 51.97 deg at fast_hot with 20 pF, against 55, and without the fault
   the margins moved by at most 0.002 deg.

10.18 CI at its wall time with the longer wake testbench
   The same run took 30 min 13 s of wall time and 197.9 CPU minutes on 8
   cores, against 30 and 200. The four wake runs, now to 22 us, took about
   4 min each, and the model run at slow_cold, which started behind the
   readout runs 13 min in, ended last at 27 min. The wake testbench now
   takes a 1 ns step, which halves its runs and reads the settling error
   within 0.001% of a 0.5 ns step, and the model and agreement commands run
   two block runs at a time.
