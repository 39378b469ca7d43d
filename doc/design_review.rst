=========================
BAMIR design review table
=========================

1 Findings
==========

The plan was reviewed before design by reviewers who had only the
specification and the plan. A second reading of the plan added case R2.1.
The table below gives each failing case, its severity, the fix and the test
or run that covers it. "Done" means the test or run exists and was run on
the design with the drawn core. "Open" names the part that will cover it and
stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A gain-5 MFB gives the OTA a noise gain of 12 to 16, so a 10 MHz OTA
       moves the poles to 0.7 MHz and 0.1% settling takes 3 to 4 us.
     - serious
     - Filter DC gain 2, OTA unity-gain bandwidth of 20 MHz or more at
       slow_cold, f0 held on the closed loop.
     - Done: the ota testbench prints f0_mhz and ugbw_mhz, and the settling
       row runs at every corner.
   * - DR2
     - With the CM sense inside the OTA, a probe at the OTA ports opens only
       the MFB's CM path, which never crosses 0 dB.
     - serious
     - cmp and cmn are tied to the OTA outputs in the channel, and the probe
       sits between each output and everything it drives. A measure that
       finds no crossing fails the testbench.
     - Done: ota_pm_common_mode, and ``make cmfb-weak`` (section 4.2).
   * - DR3
     - A strong-inversion quad's gain follows the square root of the steered
       current, which gave -1.1% to -5.9% reading error at 10 ohm.
     - serious
     - Quad in weak inversion (gm/ID 20 or more).
     - Done: ``make mixer-linearity`` (section 4.1), the quad gm/ID printed
       by ``make op-margins`` (section 4.6), and error_corners.
   * - DR4
     - Offsets drift after calibration by +29% and -22% at the temperature
       ends, about 6.8% reading error sigma at fast_hot.
     - serious
     - LO polarity reversal on pol and pol_n, reading taken as half the
       difference of the two polarities.
     - Done: error_mismatch, and ``make single-polarity`` (section 4.5),
       which reads the same runs with one polarity alone.
   * - DR5
     - Compression and tail mismatch drift beyond the budget.
     - moderate
     - Compression below 0.1% at the Vin amplitude, tail sigma below 0.5%.
     - Done: ``make mixer-linearity`` and error_mismatch. The rf pair now
       has no tail sink, and its current is set by rppd source resistors.
   * - DR6
     - A model fed only with corner parameters misses the drift between the
       calibration point and the corner.
     - moderate
     - The model takes block runs at the corner and at the calibration point,
       through bamir/calibration.py.
     - Done: model_agreement, from the agreement testbench of CI (section
       4.10).
   * - DR7
     - Follower gain targets ignored body effect.
     - moderate
     - Level shifter at least 0.75, converter 0.72 to 0.80 with gm R_S of 8 or
       more.
     - Done: the gains testbench prints the converter gains and the ota
       testbench the level-shifter gain (section 4.8). The model testbench
       of CI prints both at each corner (section 4.10 and the datasheet,
       section 4).
   * - DR8
     - Offset-sized quads needed 1.1 to 1.5 mA per converter, 4.4 to 5.2 mA
       in all.
     - serious
     - Polarity reversal removes the offset pressure on quad size, the
       converter pole target is 150 MHz, the budget is 2.85 mA.
     - Done: supply_current.
   * - DR9
     - Offsets at target and a 2 degree phase drift gave 3.5% in all.
     - serious
     - Allocation signed at 2 sigma, phase drift after calibration at most
       0.5 degree, 2.3% in all.
     - Done: the gains testbench prints the rf path phase difference per
       corner, ``make phase`` the effective phase (section 4.4), and the
       model testbench of CI the effective phase at the calibration point
       and at the corner and its drift (section 4.10).
   * - DR10
     - band_error is out of reach at 10 and 50 MHz (cos(phi) 0.04, 2f ripple,
       converter input capacitance).
     - moderate
     - The model includes the converter's input admittance and the 2f residue.
     - Done: model.band_error_pct is printed by the model testbench of CI,
       and ``make band-attempts`` records three attempts (section 4.10).
   * - DR11
     - A start-up row compared with the bench's own operating point passes a
       dead reference.
     - moderate
     - The reference point is forced on by ``.nodeset``, and the testbench
       fails on a forced point below 5 uA.
     - Done: the planted fault tests/faults/ref_no_startup.patch must fail
       reference_startup.
   * - DR12
     - At 3.6 V the 10 ohm output passes a fixed 1.0 to 2.0 V window.
     - moderate
     - Output range vcm_ref +- 0.45 V.
     - Done: output_common_mode and settling at fast_hot.
   * - DR13
     - Every run and fault rerun came to 118 minutes on 2 cores.
     - serious
     - Faults aim at short testbenches, the tolerance is chosen once outside
       CI.
     - Done: CI wall time and the tolerance comparison are recorded in the
       README. The simulated core netlist has its fingers merged, which made
       a whole-circuit transient 2.7 times faster.
   * - R2.1
     - Behind Riso the capacitive part of the load admittance peaks where
       w Riso C = 1, so the lowest margin can lie between 1 and 20 pF.
     - moderate
     - The ota testbench also runs at 2, 5 and 10 pF, held to the same limits
       in own rows.
     - Done: ota_pm_differential_between_loads and
       ota_pm_common_mode_between_loads (section 4.2).

2 Review of the first transistor cut
====================================

The first transistor cut was read as netlists and waveforms, with CI run on a
clean clone and the operating points of the mismatch samples taken at
slow_cold. Its cases are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3.1
     - The multiplier's load current was the difference of two mirrored
       currents, so mirror mismatch moved its headroom from 0.28 to 0.41 V at
       slow_cold, and error_mismatch reached 5.69%.
     - serious
     - The loads are PMOS diodes for the common mode through the rppd load
       pair (BAMIR design failures, section 3.9).
     - Done: error_mismatch, and the load margins of ``make op-margins``
       (section 4.6), at least 581 mV on every sample.
   * - R3.2
     - Filter output offsets up to 242 mV against a 96 mV signal at 20 ohm.
     - moderate
     - A PMOS bleed at the quad tails lowers the quad current, which carries
       the offset, while the rf signal current stays (failures, sections
       3.11 and 3.12).
     - ``make op-margins`` (section 4.6): at most 38.9 mV on the 15 samples,
       against the 50 mV target. Case M1 shows that a larger set of samples
       will hold channels above 50 mV.
   * - R3.3
     - Multiplier expansion of 0.17 to 0.35% set most of the 0.65% error at
       tt.
     - moderate
     - The tail sinks that caused it are gone (failures, section 3.8).
     - Done: ``make mixer-linearity`` (section 4.1) and error_typical.
   * - R3.4
     - A reading off resonance errs by about X tan(phase) between the rf and
       LO paths, and only X = 1.1 ohm was tested.
     - moderate
     - The LO crossbar NMOS is sized so that its lag matches the
       multiplier's rf tail lag.
     - Done: ``make phase`` (section 4.4), at most 0.9 degree.
   * - R3.5
     - ``make cmfb-weak`` ignored the testbench's exit status.
     - minor
     - The target fails when a run printed no CMFB margin.
     - Done: the target itself (section 4.2).

3 Review of the multiplier redesign
===================================

The redesigned multiplier and reference moved the gain split (the
multiplier's conversion gain rose from 0.64 to about 1.4), so they were read
against the specification by a reviewer who had no part in them, on the
schematic and on the extracted core. Its cases are given in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The filter output offset target of 50 mV is missed on a share of
       channels, not only on one outlier. Each quad pair gives 14 V/V of
       threshold mismatch at the multiplier output, about 20 mV sigma there
       and 29 to 38 mV sigma at the filter, so 8 to 18% of channels exceed
       50 mV.
     - moderate
     - The bleed was raised from Iu/2 to 0.75 Iu, which lowers the quad
       current by a sixth. Halving the sigma needs four times the quad area,
       which the LO path can't drive, so the target stays missed for a share
       of channels. The worst sample at 10 ohm moves the filter output by
       165 mV of its 450 mV range, and the offsets cancel in the reading.
     - ``make op-margins`` (section 4.6), and ``make mismatch-record`` on
       the design with resistor loads: 4 of 50 channel outputs above 50 mV
       at each of slow_cold and fast_hot (8%), at most 63 mV.
   * - M2
     - The common-mode loop of the PMOS loads through cmid had 37 degrees of
       margin at 26 to 31 MHz, and the output common mode carried 32 mV pp
       of ripple at slow_cold.
     - moderate
     - The output capacitor is split into two, from each output to cmid,
       which gives about 80 degrees.
     - ``make mixer-cm`` (section 4.3): the output common-mode peaking fell
       from 11 dB to 2.7 dB.
   * - M3
     - The LO path lagged the rf path at the converter outputs by 3.4 to 5.3
       degrees, against the 1 degree target.
     - moderate
     - The proposed fix, a 32u LO crossbar NMOS, moved the effective phase to
       -5.3 degrees, because the multiplier's tail nodes delay the rf
       current by more than the converter delays the LO. The NMOS was
       narrowed to 2.5u instead.
     - ``make phase`` (section 4.4).
   * - M4
     - The quad gm/ID target of 20 was met with no margin at fast_hot (19.8
       on one sample).
     - minor
     - The larger bleed lowers the quad current, which gives 20.6 at
       fast_hot.
     - ``make op-margins`` (section 4.6).
   * - M5
     - The linearity testbench subtracted the offset with the excitation off,
       which differs from the offset with the LO running by up to 15 mV, so
       it could not judge mismatch samples.
     - minor
     - The gain is the half-difference of both polarities.
     - ``make mixer-linearity``.

4 Recorded runs
===============

The runs below were made outside CI on the design with the drawn core. Each
names its command and says whether the core was simulated extracted (the
finger-merged netlist of ``make extract``) or as the schematic. The noise
work then gave the multipliers resistor loads, halved the MFB network's
impedance and shortened the converters' rf and LO bias time constants. Of
the runs below, the multiplier linearity at the three corners (section
4.1), the readout after a wake-up (section 4.12) and the noise records
(section 4.13) were made again on that design. With every block drawn
and extracted, the multiplier linearity (section 4.1), the multiplier
output common mode (section 4.3), the effective phase (section 4.4), the
crossings (section 4.7), the block gains (section 4.8) and the mode
changes (section 4.12) were made again, each naming its commit. The
others were not rerun and hold the design they name.

4.1 Multiplier linearity
------------------------

The conversion gain of channel 1's multiplier, behind two converters, with
the LO at 71.4 mV and the bias from bamir_ref, every block drawn and
extracted, is given in the following table (``make mixer-linearity`` at the
three corners on commit 5c9cf5e, and ``make crossings`` at the four
crossings on commit 8016e69, the first crossing run again alone with the
fallback of BAMIR design failures, item 10.13). Each gain is the
half-difference of the two LO polarities divided by the rf amplitude. The
target is 0.1% flatness from 62.5 to 100 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - 62.5 mV
     - 71.4 mV
     - 83.3 mV
     - 100 mV
     - Flatness
   * - tt
     - 1.1789
     - 1.1788
     - 1.1787
     - 1.1784
     - 0.038%
   * - slow_cold
     - 1.3997
     - 1.3995
     - 1.3993
     - 1.3988
     - 0.060%
   * - fast_hot
     - 0.92246
     - 0.92243
     - 0.92240
     - 0.92236
     - 0.011%
   * - ss, -20 C, 3.6 V, wcs
     - 1.4299
     - 1.4297
     - 1.4295
     - 1.4291
     - 0.058%
   * - ff, 85 C, 3.0 V, bcs
     - 0.88470
     - 0.88466
     - 0.88462
     - 0.88457
     - 0.014%
   * - ss, -20 C, 3.0 V, bcs
     - 1.1940
     - 1.1939
     - 1.1938
     - 1.1935
     - 0.042%
   * - ff, 85 C, 3.6 V, wcs
     - 1.1014
     - 1.1013
     - 1.1012
     - 1.1010
     - 0.037%

The target is met at every corner and crossing, the worst being 0.060% at
slow_cold, against 0.091% with only the core drawn. The gain falls slightly
with amplitude, where the first cut's rose by 0.17 to 0.35% (case R3.3).
The crossings were run at the same 0.25 ns step as the corners (BAMIR
design failures, section 5.10).

4.2 CMFB loop with weakened compensation
----------------------------------------

``make cmfb-weak`` shrinks the CM-sense bypass capacitors of the OTA from
0.5 pF to 13.5 fF in a copy of the tree and runs the ota testbench at tt
with the core as the schematic. The CMFB margin falls as given in the
following table, so the probe opens the CMFB loop. The normal column comes
from ``signoff sim --schematic signoff/bamir.toml ota`` at tt. The
differential margin of the weakened copy stays at 83 degrees or more.

.. list-table::
   :header-rows: 1

   * - Load
     - Normal
     - Weakened
   * - 1 pF
     - 78.6 deg
     - 47.6 deg
   * - 2 pF
     - 75.6 deg
     - 45.1 deg
   * - 5 pF
     - 70.4 deg
     - 40.8 deg
   * - 10 pF
     - 68.7 deg
     - 40.2 deg
   * - 20 pF
     - 70.9 deg
     - 44.2 deg

The lowest CMFB margin over the loads lies at 10 pF, between the two locked
loads, at every corner of the same run.

4.3 Multiplier output common mode
---------------------------------

``make mixer-cm`` drives the rf inputs of channel 1 of the extracted core in
common mode and prints the common-mode gain to its multiplier outputs at
1 MHz and the peak of that gain from 100 kHz to 1 GHz against it. Before
the noise work the multipliers had PMOS loads, diodes for the common mode
through cmid, and the peaking showed the damping of that loop; about 3 dB
of it came from the drive, which rose to 10 MHz through the source
capacitance. The figures are given in the following table, with every block drawn and extracted (commit
5c9cf5e) and, in brackets, on the design before the noise work, whose
multipliers still had PMOS loads.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain at 1 MHz
     - Peaking
   * - tt
     - 2.83 (0.411)
     - 0.28 dB (2.70 dB)
   * - slow_cold
     - 2.79 (0.410)
     - 0.37 dB (2.49 dB)
   * - fast_hot
     - 2.87 (0.410)
     - 0.21 dB (2.93 dB)

With a single capacitor from cmid to ground the peaking was 11 dB (case M2).
The noise work gave the multipliers rppd loads to vdd in place of the PMOS
loads and cmid, and the peaking is now below 0.4 dB.

4.4 Effective phase between the rf and LO paths
-----------------------------------------------

``make phase`` calibrates at 20 ohm and resonance, then reads 20 ohm with
C_TX moved so that X is +10 and -10 ohm at 30 MHz. A phase error p between
the paths reads R + X tan(p), so p = atan((R(+X) - R(-X)) / 2X). It runs at
tt, slow_cold and fast_hot, and at the two crossings that D1 names: ff at
-20 C and 3.6 V with bcs passives (fast_cold_3v6) and ss at 85 C and 3.0 V
with wcs passives (slow_hot_3v0). The figures are given in the following
table, before drawing (commit 1f1262b, the core drawn and the other blocks
schematic) and with every block drawn and bamir_top's wire capacitors
(commit 8016e69). The target is 1 degree or less.

.. list-table::
   :header-rows: 1

   * - Corner
     - Reading at X = +10 ohm, drawn
     - Reading at X = -10 ohm, drawn
     - Effective phase, drawn
     - Effective phase, before drawing
   * - tt
     - 20.123 ohm
     - 19.847 ohm
     - -0.79 deg
     - -0.40 deg
   * - slow_cold
     - 19.899 ohm
     - 20.050 ohm
     - +0.43 deg
     - +0.81 deg
   * - fast_hot
     - 20.224 ohm
     - 19.766 ohm
     - -1.31 deg
     - -0.94 deg
   * - fast_cold_3v6
     - 20.264 ohm
     - 19.683 ohm
     - -1.67 deg
     - -1.34 deg
   * - slow_hot_3v0
     - 19.991 ohm
     - 20.041 ohm
     - +0.14 deg
     - +0.65 deg

Drawing moved the phase by -0.32 to -0.50 degree at every point, within
the 0.2 to 0.6 degree that case D2 expects from the LO wiring; no run has
separated the converters' own LO nodes from the 200 um LO pairs. The spread
over the five points stays 2.1 degrees, which case D1 puts down to a LO
delay that does not track the rf lag. fast_hot and fast_cold_3v6 now miss
the 1 degree target; the phase is re-centred on the macro extracted as one
cell. The crossbar widths below were chosen by the same run on an earlier
design, with only the core drawn.

The LO crossbar NMOS width sets the LO lag. The same run at other widths
gave the following phases (tt, slow_cold, fast_hot): 2 um +0.31, +1.74 and
-0.41 degrees; 3 um -0.96, -0.01 and -1.23 degrees. The 2.5 um of the
design is the only one of the three that meets the target at every corner.
At 20 ohm and X = 10 ohm the worst phase moves a reading by 0.15 ohm, 0.74%
of reading.

4.5 Single polarity
-------------------

``make single-polarity`` takes the readout at slow_cold and fast_hot, at the
nominal point and on the five mismatch samples of error_mismatch, with the
core extracted, and reads each run with both polarities and with each
polarity alone under the same calibration. The worst error at 10 and 30 ohm
is given in the following table, in percent of reading.

.. list-table::
   :header-rows: 1

   * - Run
     - Both polarities
     - Straight only
     - Reversed only
   * - slow_cold
     - 0.151
     - -0.154
     - -0.147
   * - slow_cold sample 1
     - 0.178
     - 0.995
     - -0.852
   * - slow_cold sample 2
     - 0.129
     - -7.87
     - 7.40
   * - slow_cold sample 3
     - 0.461
     - -2.14
     - 1.28
   * - slow_cold sample 4
     - 0.199
     - -3.07
     - 2.66
   * - slow_cold sample 5
     - 0.314
     - 10.66
     - -10.66
   * - fast_hot
     - 0.184
     - 0.172
     - 0.195
   * - fast_hot sample 1
     - 0.426
     - 5.90
     - -5.21
   * - fast_hot sample 2
     - 0.401
     - 13.96
     - -13.21
   * - fast_hot sample 3
     - 0.166
     - 6.83
     - -6.53
   * - fast_hot sample 4
     - 0.381
     - 1.44
     - -1.34
   * - fast_hot sample 5
     - 0.336
     - -8.52
     - 9.69

A single polarity misses error_mismatch on 7 of 10 samples, by up to
14% of reading, while both polarities stay within 0.47%. The offsets that
cancel between the polarities are the ones of case M1.

4.6 Operating points
--------------------

``make op-margins`` takes the operating point with the excitation off, with
the core as the schematic (its device probes need the schematic, and at DC
the extracted core has the same devices), at the three corners and on five
mismatch samples at each. It prints each channel's multiplier output offset
and filter output offset, the smallest saturation margin (Vds - Vdsat) of
the multipliers' load devices, and the smallest gm/ID of the quads. The
block targets are a margin of at least 100 mV and a filter offset of at most
50 mV. The table is given below, in mV except for gm/ID.

.. list-table::
   :header-rows: 1

   * - Run
     - Multiplier 1
     - Multiplier 2
     - Filter 1
     - Filter 2
     - Load margin
     - Quad gm/ID
   * - tt
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 688.4
     - 25.2
   * - tt sample 1
     - -4.5
     - -3.6
     - -15.3
     - -0.2
     - 687.2
     - 25.0
   * - tt sample 2
     - 9.7
     - -19.7
     - 25.4
     - -25.7
     - 681.3
     - 24.9
   * - tt sample 3
     - 15.8
     - 1.8
     - 32.1
     - 11.3
     - 678.6
     - 25.2
   * - tt sample 4
     - 10.1
     - 23.1
     - 35.9
     - 35.7
     - 677.6
     - 25.1
   * - tt sample 5
     - 13.0
     - -1.6
     - 18.7
     - -8.5
     - 678.0
     - 25.3
   * - slow_cold
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 776.8
     - 29.8
   * - slow_cold sample 1
     - -6.2
     - -3.0
     - -17.9
     - 1.1
     - 774.7
     - 29.6
   * - slow_cold sample 2
     - 9.1
     - -19.5
     - 23.3
     - -26.7
     - 769.8
     - 29.4
   * - slow_cold sample 3
     - 15.5
     - 1.8
     - 30.4
     - 10.0
     - 767.3
     - 29.8
   * - slow_cold sample 4
     - 10.7
     - 21.9
     - 34.0
     - 33.7
     - 766.7
     - 29.7
   * - slow_cold sample 5
     - 12.6
     - -1.6
     - 18.6
     - -8.0
     - 766.6
     - 30.0
   * - fast_hot
     - 0.0
     - 0.0
     - 0.0
     - 0.0
     - 592.9
     - 20.8
   * - fast_hot sample 1
     - -2.1
     - -4.5
     - -11.5
     - -2.1
     - 591.1
     - 20.6
   * - fast_hot sample 2
     - 10.6
     - -20.5
     - 27.9
     - -25.3
     - 585.4
     - 20.6
   * - fast_hot sample 3
     - 16.3
     - 1.9
     - 33.8
     - 12.7
     - 582.8
     - 20.7
   * - fast_hot sample 4
     - 9.4
     - 25.0
     - 37.5
     - 38.9
     - 581.1
     - 20.7
   * - fast_hot sample 5
     - 13.8
     - -1.6
     - 19.8
     - -8.9
     - 582.2
     - 20.9

Every run meets both targets: the largest filter offset is 38.9 mV
(fast_hot, sample 4) and the smallest load margin 581 mV (fast_hot, sample
4). Case M1 shows that a larger set of samples will hold channels above
50 mV. The quad gm/ID stays at 20.6 or more.

4.7 Crossings
-------------

``make crossings`` runs each block testbench and the function testbench at
four crossings of the ranges: slow_cold at 3.6 V (ss, -20 C, wcs passives),
fast_hot at 3.0 V (ff, 85 C, bcs passives), ss at -20 C and 3.0 V with bcs
passives, and ff at 85 C and 3.6 V with wcs passives. The figures are given
in the following table, from its run on commit 8016e69 with every block
drawn and extracted.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Start-up current
     - rf gain (Vin)
     - rf path phase difference
     - Multiplier flatness
     - Lowest differential margin
     - Lowest CMFB margin
     - Filter f0
     - Uncalibrated error at 20 ohm
   * - ss, -20 C, 3.6 V, wcs
     - 100.0% (10.6 uA)
     - 0.644
     - 0.02 deg
     - 0.058%
     - 77.2 deg (2 pF)
     - 64.2 deg (10 pF)
     - 0.81 MHz
     - 0.01%
   * - ff, 85 C, 3.0 V, bcs
     - 100.0% (18.8 uA)
     - 0.616
     - 0.03 deg
     - 0.014%
     - 72.7 deg (2 pF)
     - 60.6 deg (10 pF)
     - 1.19 MHz
     - 0.25%
   * - ss, -20 C, 3.0 V, bcs
     - 99.99% (14.4 uA)
     - 0.622
     - 0.02 deg
     - 0.042%
     - 73.2 deg (2 pF)
     - 60.6 deg (10 pF)
     - 1.21 MHz
     - 0.26%
   * - ff, 85 C, 3.6 V, wcs
     - 100.0% (13.6 uA)
     - 0.643
     - 0.03 deg
     - 0.037%
     - 76.4 deg (2 pF)
     - 63.8 deg (10 pF)
     - 0.80 MHz
     - 0.35%

Every block works at every crossing, and the rows that these testbenches
hold are met there. The multiplier linearity bench lost its operating point
at the first crossing until it was given the supply-ramp fallback of the
other testbenches (BAMIR design failures, item 10.13); that crossing was
then run again alone. The converter's splitter went into triode
at the ff, 85 C and 3.0 V crossing before its resistors were resized, so
that case stays as the row error_fast_hot_low_supply of signoff/bamir.toml.
f0 above the 1.2 MHz target at the ss, -20 C and bcs crossing is the case
of BAMIR design failures, section 4.4; the attenuation at 60 MHz that the
bound protects is 62.0 dB there. Before drawing (only the core drawn, on
the design before the noise work) the rf gain was 0.653 to 0.677 and f0
reached 1.27 MHz at the same crossing.

4.8 Block gains
---------------

Converter gains to the rf and LO pins at 30 MHz, including the coupling and
crossbar loss, and the phase difference between the two rf paths are given
in the following table (``make block-gains`` on commit 8016e69, every block
drawn). The level-shifter gain into the filter comes from the ota
testbench of the CI run recorded in the README, section 4.

.. list-table::
   :header-rows: 1

   * - Corner
     - rf gain (Vin)
     - LO gain
     - LO gain (dummy)
     - rf path phase difference
     - Level shifter
   * - tt
     - 0.634
     - 0.528
     - 0.533
     - 0.02 deg
     - 0.789
   * - slow_cold
     - 0.640
     - 0.539
     - 0.544
     - 0.02 deg
     - 0.781
   * - fast_hot
     - 0.625
     - 0.511
     - 0.517
     - 0.03 deg
     - 0.793

The converter gain misses the 0.72 target of the plan (BAMIR design
failures, section 2.4). The previous record of this table, with only the
core drawn, gave 0.663 to 0.672. The gain cancels in the channel ratio, and
the multiplier's larger conversion gain makes up the signal. With the dummy
drawn as a copy of the quads it stands for, its LO gain lies within 1.2% of
the Vout converter's, against 4.9% in that record.

4.9 Simulator tolerance
-----------------------

The readout at tt, core extracted, was run at reltol 1e-4, which CI uses,
and at 1e-5 (``make tolerance``). The worst error at 10 and 30 ohm moved
from 0.0660% to 0.0642% of reading. The integration method matters more
than the tolerance. Gear integration at the same 0.5 ns step read an ideal
readout 1.2% high (BAMIR design failures, section 5.4), so the testbenches
use the trapezoidal method.

4.10 Model
----------

The model testbench and the agreement testbench run in CI through the
extracted core, and their figures are given in the following table (CI run
recorded in the README, section 4). The effective phase is the model's
reading at X0 + 10 and X0 - 10 ohm, as in ``make phase``, at the
calibration point and at the corner, so the drift is what the held
calibration sees.

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase at calibration
     - Phase at the corner
     - Drift
     - Model error, 10 and 30 ohm
     - Agreement with the transistors
     - band_error
   * - tt
     - -0.40 deg
     - -0.40 deg
     - 0.00 deg
     - 0.053%
     - not run (the row names slow_cold and fast_hot)
     - 57%
   * - slow_cold
     - +0.34 deg
     - +0.72 deg
     - +0.38 deg
     - 0.088%
     - 0.063%
     - 153%
   * - fast_hot
     - -0.90 deg
     - -0.84 deg
     - +0.06 deg
     - 0.170%
     - 0.013%
     - 148%

The model's effective phase agrees with ``make phase`` (section 4.4) within
0.02 degree at each corner, and its drift after calibration stays within the
0.5 degree of the allocation. ``make band-attempts`` evaluates band_error as
built, with the multiplier phase trimmed to the converters' rf-to-LO angle
at each frequency, and with that trim and the converters' input admittance
removed. The figures are in the datasheet, section 7.

4.11 Isolation-resistor fault
-----------------------------

The planted fault tests/faults/mfb_short_riso.patch draws both Riso
resistors of bamir_mfb 0.75 um long instead of 7.5 um, about 100 ohm
instead of 1 kohm. It is a [[fault]] of signoff/bamir.toml that must fail
ota_pm_differential. ``make model-fault`` runs the model at tt on the clean
tree and on a patched copy, and the ota testbench was run once on a patched
copy (``signoff sim signoff/bamir.toml ota --corner tt``). The clean margins
come from the CI run. The figures are given in the following table.

.. list-table::
   :header-rows: 1

   * - Figure (tt)
     - Clean
     - With the fault
   * - ota_pm_differential at 20 pF
     - 88.1 deg
     - 51.9 deg
   * - ota_pm_common_mode at 20 pF
     - 64.9 deg
     - 42.0 deg
   * - Model: filter attenuation at 2f (60 MHz), atten1_2f_db
     - 83.5 dB
     - 76.4 dB
   * - Model: noise_sigma
     - 0.141 ohm
     - 0.144 ohm

The model's reading error at 30 MHz does not move (0.053% in both), because
the 2f ripple stays far below the reading there.

4.12 Power-down mode changes
----------------------------

``make mode-changes`` runs en rising and falling at 3.0 and 3.6 V at every
corner (benches/mode_enable.sp), en held low through the 1 us and 1 ms
supply ramps (benches/mode_ramp.sp), pol and pol_n swapped while en is low
followed by a wake-up and a reading, and en dropped during an excitation
and raised again followed by a reading (benches/mode_sequence.sp). ``make
wake-readout`` reads 10 and 30 ohm at tt, slow_cold and fast_hot, each after
its own wake-up, with the calibration of continuous operation held.
``make mode-changes`` was run on commit 8016e69 with every block drawn and
extracted, and every run printed its figure; the figures of its first run,
on the design at 88d80c3 with only the core drawn, follow in brackets.
``make wake-readout`` was last run on the design with resistor loads and
only the core drawn, and reads 0.065%, 0.210% and 0.225% at tt, slow_cold
and fast_hot. Neither is part of CI.

.. list-table::
   :header-rows: 1

   * - Run
     - tt
     - slow_cold
     - fast_hot
   * - en rises at 0, excitation at 2 us, en falls at 6 us: supply current
       from 9 to 10 us, at 3.0 and 3.6 V
     - 13.2, 16.9 nA (15.6, 20.1)
     - 24.5, 32.0 nA (26.4, 35.2)
     - 14.7, 22.1 nA (16.3, 23.8)
   * - en low through a 1 us and a 1 ms supply ramp: supply current after
       the ramp
     - 0.46, 0.23 nA (0.45, 0.24)
     - 0.28, 0.08 nA (0.26, 0.08)
     - 12.0, 11.8 nA (12.1, 11.8)
   * - The same ramps: highest vbn, the reference not started
     - 58, 29 mV (50, 30)
     - 64, 41 mV (53, 37)
     - 50, 16 mV (46, 20)
   * - pol and pol_n swapped at 1 us while asleep, en rises at 3 us,
       excitation at 5 us: reading at 8 us against its final value
     - 0.040% (0.090%)
     - 0.077% (0.097%)
     - 0.058% (0.066%)
   * - en falls at 4 us during an excitation that runs on, and rises at
       6 us: reading at 11 us against its final value
     - 0.016% (3.23%)
     - 0.29% (2.44%)
     - 0.043% (0.80%)
   * - ``make wake-crossings`` on 0645151, 85 C and 3.0 V, each column's
       process and passives: outputs 3 us after the excitation against
       final value (ff 0.191% on a869102, before the vcm_hi boost)
     - 0.034%
     - 0.098%
     - 0.013%

The supply current stays at most 32 nA after en falls and 12 nA through
both ramps, against the 1 uA of powerdown_current, and vbn stays at most
64 mV, so the reference does not start while en is low (case P5). A pol
swap while asleep costs nothing. An excitation left running through the
wake-up reached the converters while they were still clamped, and on the
design at 88d80c3 the reading 5 us after en rose was up to 3.2% off its
final value. On commit 8016e69 it is 0.29% at most; no run has separated
the share of the noise work from that of the drawing. The rule that the excitation starts 2 us after en rises
stays, since the wake-up rows are judged under it (datasheet, section 3.1).

4.13 Noise records
------------------

``make noise-breakdown`` prints each device group's share of each channel's
output noise at the three corners, with the schematic core. As built, the
quads hold 65%, 58% and 72% of the noise power at tt, slow_cold and
fast_hot, and the MFB's R3 about 10%. On the design before the noise work
(the same target in the attempt-0 tree of ``make noise-attempts``) the PMOS
loads held 25% at tt and the quads 42%. ``make noise-attempts`` ran the three attempts of the noise plan on the
schematic, with the model at the three corners, the rows they can move and
the multiplier flatness, and wrote doc/attempts/noise_sigma_1.txt to
noise_sigma_3.txt (datasheet, section 5.7). ``make mismatch-record`` ran
25 samples at each of slow_cold and fast_hot on the design as built
(datasheet, section 5.9).

5 Review of the whole readout and the power-down plan
=====================================================

The readout with its drawn core, model and datasheet was read against the
specification (cases R4), and the power-down and noise plan was read by a
reviewer who had no part in it (cases P). The cases, their fixes and the
runs that cover them are given in the following table. R4.4 stays open
until the macro is extracted as one cell.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4.1
     - noise_sigma (0.208 ohm at fast_hot) stands after a single attempt.
     - moderate
     - Three attempts priced in sigma^2 E.
     - Done: ``make noise-attempts`` wrote doc/attempts/noise_sigma_1.txt
       to noise_sigma_3.txt (resistor loads, MFB at half impedance, quads at
       0.75 Iu). Attempt 3 missed the multiplier flatness and is not kept.
       The design keeps attempt 2 and reads 0.118, 0.086 and 0.176 ohm at
       tt, slow_cold and fast_hot (model.sigma_ohm in CI), against 0.147,
       0.109 and 0.215 before. noise_sigma stays unmet.
   * - R4.2
     - band_error's three attempts were a table, not records.
     - minor
     - ``make band-attempts`` writes each attempt's record, with its command,
       corner figures and the cause it removes.
     - Done: ``make band-attempts`` (bamir/attempts.py) wrote
       doc/attempts/band_error_1.txt to band_error_3.txt, whose worst
       figures over tt, slow_cold and fast_hot are 158.2% as built, 7.37%
       with the phase trim and 7.76% with the trim and no converter load,
       each against 5%.
   * - R4.3
     - bamir_lo_dummy shared the top level's file.
     - minor
     - cells/bamir_lo_dummy.spice, listed as a leaf cell.
     - Done: the cell list of signoff/bamir.toml.
   * - R4.4
     - The effective phase reaches -1.36 degrees at ff, -20 C and 3.6 V.
     - moderate
     - Re-centre the phase with the converters drawn.
     - Open. With every block drawn ``make phase`` reads -0.79, +0.43 and
       -1.31 degrees at tt, slow_cold and fast_hot, and -1.67 degrees at
       ff, -20 C and 3.6 V (section 4.4). The phase is re-centred on the
       macro extracted as one cell (case D2).
   * - R4.5
     - The mismatch evidence is ten samples, and case M1 rests on analysis.
     - moderate
     - A record of at least 25 fixed-seed samples at slow_cold and fast_hot.
     - Done: ``make mismatch-record`` ran 25 samples at each corner. The
       calibrated error is at most 0.39% at slow_cold and 0.81% at
       fast_hot, and 4 of 50 channel outputs at each corner hold an offset
       above 50 mV (8%, at most 63 mV), inside case M1's 8 to 18%
       (datasheet, section 5.9).
   * - P1
     - 2.33 mA for 8 us is 61.5 nJ, and every mA spent on noise adds 26 nJ.
     - serious
     - 65 nJ at tt with inrush, and noise work priced in sigma^2 E.
     - energy_per_reading met: 64.6 nJ at tt (energy testbench). The model
       prints sigma^2 E at each corner, 0.89, 0.33 and 3.04 ohm^2 nJ at tt,
       slow_cold and fast_hot against 1.40, 0.53 and 4.59 before, and each
       noise attempt record gives it.
   * - P2
     - The coupling capacitors lose their charge in sleep and bring about
       0.66 V back onto the quad gates at wake-up.
     - serious
     - Each coupling node is clamped to its line while en is low and until
       1.2 to 1.8 us after en rises (rppd and cap_cmim delay in bamir_ref),
       and each pair is shorted while clamped.
     - wake_settling, wake_release and wake_lo_balance met. The LO pair is
       held within 0.25 mV by a 400k resistor across it (BAMIR design
       failures, item 9.7).
   * - P3
     - The start-up leg and the level shifters' followers keep static paths
       with en low.
     - serious
     - A switch in the start-up leg's supply and a pull-down on its node, the
       filter outputs held at vss by the OTAs' own output devices, and a
       drain switch on the followers.
     - Done: powerdown_current, its per-block print and the planted fault
       tests/faults/ls_switch_bypassed.patch.
   * - P4
     - More multiplier current costs about 1.1 mA a step with the converters
       and dummy counted.
     - serious
     - Levers priced with the converters and dummy included.
     - Done: no attempt adds current. The records give sigma^2 E with the
       converters and dummy in the supply current, and ``make
       noise-breakdown`` puts 58 to 72% of the output noise in the quads.
   * - P5
     - Complementary enable pins are undefined while a controller is held
       in reset.
     - moderate
     - One en pin and one inverter in bamir_ref.
     - Done: en_n comes from en in bamir_ref, and en held low through both
       supply ramps in ``make mode-changes`` keeps the supply current at
       most 12 nA and vbn at most 53 mV (section 4.12).

6 Review of the drawing plan
============================

The plan for drawing the converter, the reference and the MFB network was
read against the design, and five cases were found (D1 to D5). The cases,
their fixes and the runs that cover them are given in the following table.
D1, the re-centring of D2 and the macro's area of D3 are judged on the
macro extracted as one cell, and D5 on the modes that a pressure reading
needs, both after this drawing; they stay open.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - An rppd delay in the LO path does not track the rf lag, which
       follows n U_T / Iu, so the phase moves by about 0.9 degree across
       the corners and crossings.
     - serious
     - A LO delay that scales as n U_T / Iu, or less tail capacitance.
     - Open. ``make phase`` now runs five points, tt, slow_cold, fast_hot,
       ff at -20 C and 3.6 V with bcs passives, and ss at 85 C and 3.0 V
       with wcs passives (section 4.4). With every block drawn the phase
       spans -1.67 to +0.43 degrees, 2.1 degrees, against 2.2 degrees
       before; the delay is not yet changed.
   * - D2
     - The phase would be re-centred on wire estimates that the drawn
       macro does not keep, and coupling between the channels' rf nets is
       an error that the calibration cannot remove.
     - serious
     - Wire and coupling capacitors in bamir_top from the floorplan, rf and
       LO pairs shielded by vss, the phase re-centred on the extracted
       macro.
     - Partly done. bamir_top carries the floorplan's capacitors
       (datasheet, section 8.2). ``make crosstalk`` moves the error at
       10 ohm by +0.730% with 20 fF between rf1p and rf2p and by -0.094%
       with 20 fF between lop and rf1p, so 0.05% allows 1.37 and 10.6 fF,
       and the floorplan puts vss shields and more than 90 um between each
       pair. With the blocks drawn the phase moved by -0.32 to -0.50
       degree (section 4.4). Re-centring waits for the extracted macro.
   * - D3
     - The area was counted from the devices, and one MIM device may not
       exceed 5,625 um2 (MIM.g).
     - serious
     - Capacitors as unit arrays within MIM.g; the area goal stays.
     - Done for the blocks: each C1 is eight 59.9 um units and XC6 two
       45 x 71.1 um units. The blocks' area_um2 figures add up to
       192,549 um2, and the floorplan's box is 0.263 mm2 against 0.2 mm2
       (datasheet, section 8.1). Open for the assembled macro.
   * - D4
     - CI time, finger count, the LO dummy's row and the circuit faults.
     - serious
     - Fingers merged in every extraction, configurations side by side, the
       LO dummy drawn in the core, faults aimed at LVS, the circuit faults
       moved into the layout scripts.
     - Done. Every block is extracted and finger-merged by bamir/fingers.py,
       and ``make check`` runs the five configurations side by side, each
       with a share of the cores (BAMIR design failures, item 10.15). The
       CI run on commit 5c9cf5e took 22 min 59 s of wall time and 152 CPU
       minutes, against 30 min and 200; the run before it took 27 min and
       199.8 CPU minutes with every configuration on all cores. The LO
       dummy is drawn beside the quads and held by the core's LVS. Each new
       configuration plants an LVS fault, and LVS caught each in that run.
       ref_no_startup and mfb_short_riso patch the layout script with the
       schematic and are built by ``make extract`` (BAMIR design failures,
       item 10.10); they failed reference_startup (1.1e-8% at slow_cold)
       and ota_pm_differential (51.9 deg at tt, 20 pF) in that run.
   * - D5
     - A single-polarity mode or a sweep off resonance would break the
       error rows.
     - serious
     - No single-polarity mode; a sweep gets its own phase target or a
       measured phase.
     - Open, for the modes of a pressure reading.
