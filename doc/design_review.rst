=========================
BAMIR design review table
=========================

1 Findings
==========

The plan was reviewed before design by reviewers who had only the
specification and the plan. A second reading of the plan added case R2.1.
The table below gives each failing case, its severity, the fix and the test
or run that covers it. "Done" means the test or run exists and was run on
the first transistor cut. "Open" names the part that will cover it and stands
in signoff/pending.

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
     - Done: ota_pm_common_mode, and ``make cmfb-weak`` (section 2.2).
   * - DR3
     - A strong-inversion quad's gain follows the square root of the steered
       current, which gave -1.1% to -5.9% reading error at 10 ohm.
     - serious
     - Quad in weak inversion (gm/ID 20 or more).
     - ``make mixer-linearity`` (section 2.1) and error_corners. The
       flatness target is missed at the reference's bias.
   * - DR4
     - Offsets drift after calibration by +29% and -22% at the temperature
       ends, about 6.8% reading error sigma at fast_hot.
     - serious
     - LO polarity reversal on pol and pol_n, reading taken as half the
       difference of the two polarities.
     - Reversal built and used by the function and readout testbenches.
       Open: the single-polarity comparison comes with the mismatch run.
   * - DR5
     - Compression and tail mismatch drift beyond the budget.
     - moderate
     - Compression below 0.1% at the Vin amplitude, tail sigma below 0.5%.
     - ``make mixer-linearity`` and error_corners, with the flatness target
       missed. Tail mismatch is open with error_mismatch.
   * - DR6
     - A model fed only with corner parameters misses the drift between the
       calibration point and the corner.
     - moderate
     - The model takes block runs at the corner and at the calibration point,
       through bamir/calibration.py.
     - Open: model_agreement, with the model.
   * - DR7
     - Follower gain targets ignored body effect.
     - moderate
     - Level shifter at least 0.75, converter 0.72 to 0.80 with gm R_S of 8 or
       more.
     - Done: the gains testbench prints the converter gains and the ota
       testbench the level-shifter gain (section 2.3).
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
     - The gains testbench prints the rf path phase difference per corner.
       Open: the model's phase print, with the model.
   * - DR10
     - band_error is out of reach at 10 and 50 MHz (cos(phi) 0.04, 2f ripple,
       converter input capacitance).
     - moderate
     - The model includes the converter's input admittance and the 2f residue.
     - Open: model.band_error_pct, with the model.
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
       README.
   * - R2.1
     - Behind Riso the capacitive part of the load admittance peaks where
       w Riso C = 1, so the lowest margin can lie between 1 and 20 pF.
     - moderate
     - The ota testbench also runs at 2, 5 and 10 pF, held to the same limits
       in own rows.
     - Done: ota_pm_differential_between_loads and
       ota_pm_common_mode_between_loads (section 2.2).

2 Recorded runs
===============

The runs below were made outside CI on the first transistor cut. Each names
its command.

2.1 Multiplier linearity
------------------------

Conversion gain of one multiplier behind two converters, with the LO at
71.4 mV and the bias from bamir_ref, is given in the following table
(``make mixer-linearity``). The target is 0.1% flatness.

.. list-table::
   :header-rows: 1

   * - Corner
     - 62.5 mV
     - 71.4 mV
     - 83.3 mV
     - 100 mV
     - Flatness
   * - tt
     - 0.64294
     - 0.64328
     - 0.64380
     - 0.64468
     - 0.27%
   * - slow_cold
     - 0.82665
     - 0.82722
     - 0.82809
     - 0.82955
     - 0.35%
   * - fast_hot
     - 0.45945
     - 0.45961
     - 0.45985
     - 0.46025
     - 0.17%

The gain expands with rf amplitude at every corner, so the 0.1% target is
missed. With ideal 10 uA bias lines the same cells stayed within 0.095%, so
the expansion comes with the 13.8 uA unit current that the reference gives
at tt (BAMIR design failures, section 3.7).

2.2 CMFB loop with weakened compensation
----------------------------------------

``make cmfb-weak`` shrinks the CM-sense bypass capacitors of the OTA from
0.5 pF to 13.5 fF in a copy of the tree and runs the ota testbench at tt.
The CMFB margin falls as given in the following table, so the probe opens
the CMFB loop. The normal column comes from ``signoff run
signoff/bamir.toml`` at tt. The differential margin stays at 83 degrees or more.

.. list-table::
   :header-rows: 1

   * - Load
     - Normal
     - Weakened
   * - 1 pF
     - 77.9 deg
     - 45.5 deg
   * - 10 pF
     - 68.1 deg
     - 38.1 deg
   * - 20 pF
     - 70.3 deg
     - 42.0 deg

The lowest CMFB margin of the normal design over 1 to 20 pF is 67.1 degrees
at fast_hot and 10 pF (``signoff run signoff/bamir.toml``), which confirms
that the worst load lies between the two locked ones.

2.3 Block gains
---------------

Converter gains to the rf and LO pins at 30 MHz, including the coupling and
crossbar loss, and the phase difference between the two rf paths are given in
the following table (``make block-gains``). The level-shifter gain into the
filter comes from the ota testbench.

.. list-table::
   :header-rows: 1

   * - Corner
     - rf gain (Vin)
     - rf gain (Vout)
     - LO gain
     - rf path phase difference
     - Level shifter
   * - tt
     - 0.698
     - 0.697
     - 0.621
     - 0.24 deg
     - 0.831
   * - slow_cold
     - 0.701
     - 0.701
     - 0.632
     - 0.25 deg
     - 0.825
   * - fast_hot
     - 0.690
     - 0.690
     - 0.604
     - 0.24 deg
     - 0.836

2.4 Simulator tolerance
-----------------------

The readout at tt was run at reltol 1e-4, which CI uses, and at 1e-5
(``make tolerance``). The worst error moved from 0.648% to 0.652% of reading,
and one transient took 15 s and 17.5 s of CPU time. The integration method
matters more than the tolerance. Gear integration at the same 0.5 ns step
read an ideal readout 1.2% high (BAMIR design failures, section 5.4), so the
testbenches use the trapezoidal method.
