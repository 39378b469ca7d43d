=====================================
BAMIR impedance readout, datasheet
=====================================

1 Description
=============

BAMIR is the impedance-readout front end of a wound-monitoring patch chip on
IHP SG13G2, built from sg13_hv MOS, rppd and rhigh resistors and cap_cmim
capacitors. It runs from a 3.0 to 3.6 V supply over -20 to 85 C and reads
the real part of a TX coil's impedance from the voltages at both ends of its
series resonator. Channel 1 multiplies Vin, the drive node after the 50 ohm
source, by Vout, the voltage across R_L = 50 ohm. Channel 2 squares Vout.
Each channel ends in a fully differential second-order Butterworth low-pass
filter at 1 MHz, and the reading is

    Re(Z_TX) = (k VDC1/VDC2 - 1) R_L

with a gain coefficient k from a calibration at 20 ohm. Because the reading
is a ratio, every error common to both channels cancels.

Both multipliers take their LO from the Vout converter, so the
amplitude-dependent conversion factor of their weak-inversion quads is common
and cancels. The LO polarity is reversed by the pins pol and pol_n, and a
reading is half the difference of the two polarities, so every static offset
and its drift after calibration cancels to first order. Every bias comes from
a constant-gm reference, so gains depend on resistor ratios. The filter OTA
is a two-stage Miller OTA with continuous-time CMFB and on-chip capacitors,
and each output pin is fed through a 1 kohm isolation resistor (Riso) so that
an on-chip load of 1 to 20 pF does not set its second pole.

The block diagram is shown below. Every block is drawn (section 8). The two
multipliers, level shifters, OTAs and the LO dummy load are one cell,
bamir_core; the reference, the converter (used twice) and the MFB network
(used twice) are cells of their own.

::

    50 ohm        L_TX  C_TX  R_TX
    source --+-- vin --UUU---||---/\/\--+-- vout
             |                          |
             |                         R_L 50 ohm
        bamir_s2d (in)             bamir_s2d (out) <-- pol, pol_n
      rf |    lo1                   rf |    lo
         |     |                       |     +-----------------+
    +----|-----|-----------------------|-----|-----------------|---+
    |    |     +-> bamir_lo_dummy      |     |                 |   |
    |  bamir_mixer <-- lo -------------|-----+                 |   |
    |    |  rf = vin, lo = vout    bamir_mixer <-- lo ---------+   |
    |  bamir_ls                      bamir_ls                      |
    |  bamir_ota        bamir_core   bamir_ota                     |
    +----|-----------------------------|---------------------------+
      bamir_mfb -> Riso             bamir_mfb -> Riso
      vdc1p, vdc1n                  vdc2p, vdc2n

    bamir_ref -> vbn, vbp, vcm_lo, vcm_hi, vcm_ref to every block

2 Pins
======

The pins of bamir_top are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 16 12 60

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 3.0 to 3.6 V
   * - vin
     - input
     - drive node after the 50 ohm source, AC-coupled inside
   * - vout
     - input
     - node across R_L, AC-coupled inside
   * - pol, pol_n
     - input
     - LO polarity, complementary levels of 0 and vdd, pol high is straight
   * - en
     - input
     - power-down, levels of 0 and vdd, high is on
   * - vdc1p, vdc1n
     - output
     - channel 1 filter output through Riso
   * - vdc2p, vdc2n
     - output
     - channel 2 filter output through Riso

BAMIR has no logic. The calibration coefficients of section 6 are held by
the system that reads the outputs.

3 Operating conditions
======================

The conditions under which section 4 holds are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - Min
     - Typ
     - Max
   * - Supply vdd
     - 3.0 V
     - 3.3 V
     - 3.6 V
   * - Temperature
     - -20 C
     - 27 C
     - 85 C
   * - Vin amplitude (peak)
     -
     - 100 mV
     -
   * - Excitation frequency (rows of section 4)
     -
     - 30 MHz
     -
   * - Source resistance and R_L
     -
     - 50 ohm
     -
   * - Load on each output pin
     - 1 pF
     - 10 pF
     - 20 pF
   * - Time from excitation start to reading
     - 3 us
     -
     -

The resonator of the testbenches is an ideal 3 uH L_TX with its loss lumped
into R_TX, C_TX = 9.4 pF (X = 1.1 ohm at 30 MHz), and R_TX from 5 to 50 ohm.
Process corners are tt (27 C, 3.3 V), slow_cold (ss, -20 C, 3.0 V, wcs
passives) and fast_hot (ff, 85 C, 3.6 V, bcs passives).

3.1 Power-down and wake-up
--------------------------

With en low every block is off. The reference pulls vbn, vcm_lo and vcm_hi
to vss and vbp to vdd, its start-up leg and vcm_ref divider lose their
supply, each converter's splitter bias is pulled to vss, each multiplier's
outputs rise to vdd through their loads, each OTA's first-stage drains go to vdd so that its
output devices hold the filter outputs at vss, and the level shifters'
followers lose their drain supply. No output, gate or bias line floats and
no static path is left. The complement of en is made by one inverter in
bamir_ref, so a controller that holds en low in reset keeps every switch
off, also through a supply ramp.

The coupling capacitors of the converters lose their charge in sleep. Each
coupling node is therefore clamped to its bias line (the splitter gate to
its bias node, the rf nodes to vcm_lo, the LO nodes to vcm_hi, each pair
also shorted) while en is low and until rel_n falls after en rises. rel_n is
timed by an rppd and cap_cmim delay inside bamir_ref, so the controller needs
no second pin. The vcm_hi leg runs at 4 Iu, and while the converters are
clamped a second replica leg of 10 Iu joins it, so that vcm_hi has charged
the LO coupling capacitors and settled at its level before the earliest
release (ff, 85 C, 3.0 V with bcs passives) and the LO nodes are released
at their bias. The second leg leaves vcm_hi one inverter after rel_n falls
and is then switched off.

The controller must keep to the timing in the following table.

.. list-table::
   :header-rows: 1
   :widths: 50 16 16 16

   * - Parameter
     - Min
     - Typ
     - Max
   * - Clamp release after en rises (wake_release)
     - 1.22 us
     - 1.50 us
     - 1.84 us
   * - Supply current with en low (powerdown_current)
     -
     - 0.0006 nA at slow_cold, 0.16 nA at tt
     - 13 nA at fast_hot
   * - Excitation start after en rises
     - 2 us
     - 2 us
     -
   * - Reading after the excitation starts
     - 3 us
     -
     -

The excitation must be off while en is low and start again no earlier than
2 us after en rises, the condition under which the wake-up rows of section
4 are judged. At 85 C and 3.0 V both filter outputs are within 0.013%,
0.034% and 0.098% of their final values 3 us after such an excitation
starts, with the ff process and bcs passives, tt, and ss with wcs passives
(``make wake-crossings`` on commit 0645151, final value 20 us after the
excitation starts); the first is the row wake_settling_fast_hot_low_supply
of section 4. The last has 2% of margin: there the release comes latest,
0.11 us before the excitation, and the rf coupling nodes are still relaxing
towards vcm_lo at the reading (BAMIR design failures, item 8.11). An excitation left running while en fell at 4 us and rose at
6 us gave a reading 5 us later that was 0.016%, 0.29% and 0.043% off its
final value at tt, slow_cold and fast_hot (``make mode-changes`` on commit
8016e69, design review section 4.12), and 0.80% to 3.2% on the design
before the noise work. pol and pol_n may be changed while en is low: a swap
at 1 us before a wake-up left the reading within 0.08% of its final value.
Readings at 10 and 30 ohm, each after its own wake-up with the calibration
of continuous operation held, were within 0.065% at tt, 0.21% at slow_cold
and 0.22% at fast_hot (``make wake-readout``, with only the core drawn; not
rerun with every block drawn).

4 Electrical characteristics
============================

Every row of the five sign-off configurations is given in the following table,
with its limit and its worst figure over the row's corners. Rows name tt,
slow_cold and fast_hot unless the row is restricted, and error_mismatch
covers five fixed-seed mismatch samples at slow_cold and fast_hot each. The
view is extracted (every drawn block from its extracted, finger-merged
netlist, with the wire and coupling capacitors of bamir_top) or model. Errors are in percent
of reading, after the calibration of section 6 at 27 C and 3.3 V, held at
the corner. The figures come from the CI run recorded in section 9.

.. list-table::
   :header-rows: 1
   :widths: 32 14 16 20 10

   * - Row
     - Limit
     - Worst
     - Corner
     - View
   * - function_typical, uncalibrated error at 20 ohm
     - <= 10%
     - 0.095%
     - tt
     - extracted
   * - function_corners
     - <= 10%
     - 0.27%
     - fast_hot
     - extracted
   * - error_typical, 10 and 30 ohm
     - <= 1.5%
     - 0.102%
     - tt
     - extracted
   * - error_corners
     - <= 3%
     - 0.24%
     - fast_hot
     - extracted
   * - error_mismatch
     - <= 3%
     - 0.50%
     - fast_hot, sample 4
     - extracted
   * - error_fast_hot_low_supply, fast_hot at 3.0 V
     - <= 3%
     - 0.20%
     - fast_hot, 3.0 V
     - extracted
   * - settling at 3 us
     - <= 0.1%
     - 0.0028%
     - fast_hot
     - extracted
   * - output_common_mode, 10 to 50 MHz
     - <= 50 mV
     - 7.2 mV
     - fast_hot, 30 MHz
     - extracted
   * - ota_pm_differential, 1 and 20 pF
     - >= 55 deg
     - 75.0 deg
     - fast_hot, 1 pF
     - extracted
   * - ota_pm_common_mode, 1 and 20 pF
     - >= 50 deg
     - 64.0 deg
     - fast_hot, 20 pF
     - extracted
   * - ota_pm_differential_between_loads, 2, 5 and 10 pF
     - >= 55 deg
     - 73.5 deg
     - fast_hot, 2 pF
     - extracted
   * - ota_pm_common_mode_between_loads, 2, 5 and 10 pF
     - >= 50 deg
     - 61.1 deg
     - fast_hot, 10 pF
     - extracted
   * - reference_startup, 1 us and 1 ms ramps
     - 95 to 105%
     - 99.9999%
     - fast_hot, 1 us ramp
     - extracted
   * - supply_current
     - <= 3.8 mA
     - 2.40 mA
     - tt
     - extracted
   * - powerdown_current, en low
     - <= 1 uA
     - 0.013 uA
     - fast_hot
     - extracted
   * - wake_settling, 5 us after en rises
     - <= 0.1%
     - 0.077%
     - slow_cold
     - extracted
   * - wake_settling_fast_hot_low_supply, fast_hot at 3.0 V
     - <= 0.1%
     - 0.013%
     - fast_hot, 3.0 V
     - extracted
   * - wake_lo_balance, 5 and 8 us after en rises
     - <= 0.5 mV
     - 0.26 mV
     - slow_cold
     - extracted
   * - wake_release, clamp release after en rises
     - <= 2 us
     - 1.84 us
     - slow_cold
     - extracted
   * - enable_startup
     - 95 to 105%
     - 99.9999%
     - fast_hot
     - extracted
   * - energy_per_reading, wake-up and both polarities
     - <= 65 nJ
     - 63.8 nJ
     - tt
     - extracted
   * - model_agreement, 10 and 30 ohm
     - <= 1%
     - 0.066%
     - slow_cold
     - model and extracted
   * - band_error, 10 and 50 MHz (stretch)
     - <= 5%
     - 213%, unmet
     - fast_hot, 50 MHz
     - model
   * - noise_sigma, 20 ohm (stretch, estimate)
     - <= 0.1 ohm
     - 0.197 ohm, unmet
     - fast_hot
     - model
   * - bamir_core: ota_pm_differential, 1 and 20 pF
     - >= 55 deg
     - 76.0 deg
     - fast_hot, 1 pF
     - extracted
   * - bamir_s2d: error_corners, converters drawn
     - <= 3%
     - 0.24%
     - fast_hot
     - extracted
   * - bamir_ref: reference_startup, 1 us and 1 ms ramps
     - 95 to 105%
     - 99.9999%
     - fast_hot, 1 us ramp
     - extracted
   * - bamir_mfb: settling at 3 us
     - <= 0.1%
     - 0.0028%
     - fast_hot
     - extracted

The seven power-down rows are the design's own, after the targets of the
design plan; wake_settling_fast_hot_low_supply holds wake_settling at the
ff process, 85 C and 3.0 V, where the clamps are released earliest.
wake_lo_balance, missed after three recorded attempts, is met by a fourth
(BAMIR design failures, item 9.7). The power-down current at fast_hot
splits into the core with its LO dummy load (6.2 nA), each converter
(2.1 nA) and the reference (2.5 nA), as printed by the powerdown testbench.

The two between-loads rows and error_fast_hot_low_supply are the design's
own. The between-loads rows hold the loads between the locked 1 and 20 pF,
where Riso puts the lowest margin, and the low-supply row holds the crossing
of the ff process, 85 C and 3.0 V.

The model prints its block parameters at each corner, which are given in
the following table (model testbench of the same CI run, 20 ohm at 30 MHz).
Converter gains are per output, single-ended. The mismatch-free corners
carry no offset, so the offset drift is zero there.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - tt
     - slow_cold
     - fast_hot
   * - Converter rf gain (Vin)
     - 0.634
     - 0.640
     - 0.625
   * - Converter LO gain
     - 0.528
     - 0.539
     - 0.510
   * - Converter input capacitance on Vout
     - 0.144 pF
     - 0.144 pF
     - 0.145 pF
   * - Multiplier conversion gain, channel 1 (1/V)
     - 12.2
     - 14.1
     - 10.0
   * - Multiplier phase between rf and LO paths
     - 6.67 deg
     - 7.30 deg
     - 6.01 deg
   * - Level shifter gain
     - 0.789
     - 0.781
     - 0.793
   * - Filter DC gain
     - 2.361
     - 2.361
     - 2.359
   * - Filter attenuation at 2f (60 MHz)
     - 80.1 dB
     - 83.6 dB
     - 76.3 dB
   * - Channel 1 signal at 20 ohm, calibration point
     - 217.5 mV
     - 226.1 mV
     - 205.3 mV
   * - Effective phase at the calibration point
     - -0.79 deg
     - -0.05 deg
     - -1.30 deg
   * - Effective phase at the corner
     - -0.79 deg
     - +0.42 deg
     - -1.30 deg
   * - Phase drift after calibration
     - 0.00 deg
     - +0.46 deg
     - 0.00 deg
   * - Model reading error, 10 and 30 ohm
     - 0.070%
     - 0.114%
     - 0.185%
   * - Output noise per channel (estimate)
     - 235 uV
     - 200 uV
     - 279 uV

The multiplier's own phase is balanced by the converters' rf and LO path
phases. With every block drawn the effective phase is -1.31 deg at
fast_hot, beyond the 1 degree aim, and is re-centred on the macro extracted
as one cell (section 10). The model's effective phase agrees with ``make
phase`` within 0.01 degree at each corner.

5 Typical performance curves
============================

Each curve below names the run that made it. The model curves come from
``make model-records``, which takes the model's block runs at each corner
and at the calibration point, and sweeps the model with the calibration
held. The transistor curves come from ``make curves``. The model curves
and the table below come from ``make model-records`` on commit 8016e69,
with every block drawn and extracted.

The worst error of each model sweep is given in the following table, in
percent of reading, at 10 and 30 ohm unless the sweep is of R_TX. The
frequency sweep misses the 5% of band_error, and the reactance sweep passes
3% beyond about 20 ohm of X, so both are recorded here as failures of the
design at those points, not of a row.

.. list-table::
   :header-rows: 1

   * - Sweep
     - tt
     - slow_cold
     - fast_hot
   * - R_TX, 5 to 50 ohm
     - 0.29
     - 0.15
     - 0.42
   * - Frequency, 10 to 50 MHz
     - 112
     - 115
     - 214
   * - X at 30 MHz, -49 to +51 ohm
     - 6.9
     - 4.0
     - 11.6
   * - Temperature, -20 to 85 C
     - 0.17
     - 0.13
     - 0.18
   * - Supply, 3.0 to 3.6 V
     - 0.12
     - 0.13
     - 0.20
   * - Noise sigma, 5 to 50 ohm (ohm, estimate)
     - 0.072 to 0.337
     - 0.054 to 0.238
     - 0.106 to 0.519

5.1 Reading and error against R_TX
----------------------------------

The reading follows R_TX from 5 to 50 ohm at 30 MHz with the calibration at
20 ohm held. The error stays within 0.42% of reading at every corner, and is
largest at 5 ohm, where a ratio error counts eleven times.

.. image:: model_resistance.png

5.2 Error against excitation frequency
--------------------------------------

Away from 30 MHz the resonator's reactance grows to -1505 ohm at 10 MHz and
+604 ohm at 50 MHz, and the effective phase between the rf and LO paths
moves the reading by X tan(p). The error at 10 ohm reaches 112% at tt and
214% at fast_hot at 50 MHz (section 7 gives the causes).

.. image:: model_frequency.png

5.3 Error against the reactance of Z_TX
---------------------------------------

A coupled sensor off its resonance makes Z_TX reactive at the excitation
frequency. The curve moves C_TX so that X runs from -49 to +51 ohm at
30 MHz. The error is close to X tan(p) / R_TX, with p the effective phase,
which ``make phase`` puts at -0.79 deg at tt, +0.43 deg at slow_cold and
-1.31 deg at fast_hot with every block drawn, so a reading of 10 ohm at
X = 50 ohm errs by up to 11.6%. The phase is re-centred once the macro is
extracted as one cell (section 10).

.. image:: model_reactance.png

5.4 Error against temperature and supply
----------------------------------------

Temperature is swept from -20 to 85 C at the corner's supply, and the supply
from 3.0 to 3.6 V at the corner's temperature, with the process and
passives of the corner and the calibration held from 27 C and 3.3 V. The
error stays within 0.18% of reading. The effective phase reaches -1.67 deg
at ff, -20 C and 3.6 V with bcs passives and +0.14 deg at ss, 85 C and
3.0 V with wcs passives (``make phase``, every block drawn), beyond the
1 degree aim of the design plan, which moves a reading off resonance
(section 5.3) but not the rows at X = 1.1 ohm.

.. image:: model_drift.png

5.5 Filter step and settling
----------------------------

Both filter outputs after the excitation starts at 20 ohm, whole circuit
with every block extracted (settle testbench, ``make curves`` on commit
5c9cf5e). The error at 3 us was at most 0.0035% (slow_cold) there and is
0.0028% (fast_hot) in the settling row of the CI run of section 9, and
after about 2.5 us only the 2f ripple remains.

.. image:: filter_settling.png

5.6 OTA loop gain and margins
-----------------------------

Differential and CMFB loop gain of the filter OTA from the Tian probe of the
ota testbench, every block extracted, at 1 and 20 pF on each output
(``make curves`` on commit 5c9cf5e). The lowest margins are 75.0 deg
(differential, fast_hot, 1 pF) and 64.0 deg (CMFB, fast_hot, 20 pF), as in
the CI run.

.. image:: ota_loop.png

5.7 Noise
---------

The reading sigma is an estimate from .noise (section 7). It rises with
R_TX, because both channel signals fall while the output noise does not.
A patch can average n readings, which divides the noise power by n and
multiplies the energy by n, so a design change is judged by sigma^2 E, the
product of the noise power and the energy per reading. The model prints
both at each corner. The figures at 20 ohm are given in the following table,
from the model before the noise work with the core extracted (``signoff
sim signoff/bamir.toml model`` on commit 255e8fd), after it with only the
core drawn (CI run on 143863d) and with every block drawn (CI run of
section 9). E is the quiescent supply current over 8 us.

.. list-table::
   :header-rows: 1

   * - Corner
     - sigma before
     - sigma, core drawn
     - sigma, all drawn
     - E, all drawn
     - sigma^2 E before
     - sigma^2 E, core drawn
     - sigma^2 E, all drawn
   * - tt
     - 0.147 ohm
     - 0.118 ohm
     - 0.130 ohm
     - 63.5 nJ
     - 1.40 ohm^2 nJ
     - 0.89 ohm^2 nJ
     - 1.08 ohm^2 nJ
   * - slow_cold
     - 0.109 ohm
     - 0.086 ohm
     - 0.094 ohm
     - 43.8 nJ
     - 0.53 ohm^2 nJ
     - 0.33 ohm^2 nJ
     - 0.39 ohm^2 nJ
   * - fast_hot
     - 0.215 ohm
     - 0.176 ohm
     - 0.197 ohm
     - 107.6 nJ
     - 4.59 ohm^2 nJ
     - 3.04 ohm^2 nJ
     - 4.17 ohm^2 nJ

At fast_hot the model takes the supply current from its front-end run of
the straight polarity, whose operating point fell back to the transient
start in the CI run of section 9 and draws 3.74 mA in its state at 3 us.
The reversed run of the same deck converged and draws 3.36 mA, which gives
96.8 nJ and 3.75 ohm^2 nJ.

With every block drawn the converters' rf gain fell from 0.663 to 0.672 to
0.625 to 0.640 and their LO gain from 0.537 to 0.562 to 0.510 to 0.539, and
sigma rose by 10 to 12%; no run has separated the share of each.

noise_sigma stays unmet at fast_hot. Each channel's output noise as built
splits as given in the following table, in percent of the reading-weighted
noise power at 20 ohm (``make noise-breakdown``, schematic core). The quads'
share is their shot noise while the LO passes through zero, which falls with
their current or a steeper LO.

.. list-table::
   :header-rows: 1

   * - Device group
     - tt
     - slow_cold
     - fast_hot
   * - quads
     - 65.2
     - 58.3
     - 71.8
   * - MFB R3
     - 10.5
     - 11.1
     - 9.7
   * - OTA
     - 5.2
     - 5.8
     - 4.6
   * - load resistors
     - 5.2
     - 5.7
     - 4.6
   * - source resistors
     - 5.1
     - 7.3
     - 3.0
   * - bleeds
     - 4.3
     - 6.3
     - 2.6
   * - MFB R1, R2 and Riso
     - 2.7
     - 2.9
     - 2.5
   * - rf pair, level shifter and converters
     - 1.8
     - 2.6
     - 1.1
   * - total, uV rms
     - 233
     - 198
     - 277

Three attempts were made and recorded by ``make noise-attempts`` in
doc/attempts/noise_sigma_1.txt to noise_sigma_3.txt, each adding to the one
before, all with every cell as the schematic. Their sigma and sigma^2 E are
given in the following table (the first row is the design before them).

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - Attempt
     - sigma tt
     - sigma slow_cold
     - sigma fast_hot
     - sigma^2 E tt
     - sigma^2 E slow_cold
     - sigma^2 E fast_hot
   * - before, PMOS loads
     - 0.140
     - 0.105
     - 0.204
     - 1.27
     - 0.49
     - 4.14
   * - 1, multiplier loads as resistors
     - 0.122
     - 0.090
     - 0.180
     - 0.96
     - 0.36
     - 3.21
   * - 2, MFB impedance halved
     - 0.112
     - 0.082
     - 0.167
     - 0.81
     - 0.30
     - 2.74
   * - 3, quads at 0.75 Iu
     - 0.087
     - 0.067
     - 0.122
     - 0.48
     - 0.20
     - 1.46

Attempts 1 and 2 missed wake_settling (0.105% and 0.117% at slow_cold),
and attempt 3 missed the multiplier's 0.1% flatness (0.144% at slow_cold on
the schematic, 0.209% with the core extracted), because the quads' source
impedance rises as their current falls (BAMIR design failures, items 9.5
and 9.6). The design keeps attempt 2, with 400k bias resistors on the
converters' rf lines, which bring wake_settling back, and a 400k resistor
across each converter's LO pair, which meets wake_lo_balance. The
multiplier's flatness is 0.038%, 0.060% and 0.011% at tt, slow_cold and
fast_hot with every block drawn (``make mixer-linearity`` on commit
5c9cf5e), against 0.054%, 0.091% and 0.015% with only the core drawn. No lever
adds current, so the energy per reading stays under its target. Reaching
0.1 ohm at fast_hot would need the quads' noise roughly halved again, which
the flatness target and the converter's LO swing do not allow at this
current.

.. image:: model_noise.png

5.8 Wake-up and both polarities
-------------------------------

The filter outputs and the supply current through one reading are shown
below, from the energy testbench at tt with every block extracted (``make
wake-plot`` on commit 0645151). en rises at 0, the excitation starts at 2 us at 20 ohm, the
first polarity is read at 5 us, pol and pol_n swap there and the second
polarity is read at 8 us. The supply charge over the 8 us is 63.8 nJ at
3.3 V, inrush included, against the 65 nJ target.

.. image:: wake_readout.png

5.9 Mismatch
------------

The readout was run on 25 fixed-seed mismatch samples at each of slow_cold
and fast_hot, each calibrated at 27 C and 3.3 V with its own process and
sample and read at the corner (``make mismatch-record``, core extracted).
Sample n draws the same mismatch at both corners. The calibrated error is
the worse of the 10 and 30 ohm readings, and the offset is each channel's
differential filter output with the excitation off at the calibration
point. The statistics are given in the following table, with sigma over
N - 1.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold mean
     - slow_cold sigma
     - slow_cold worst
     - fast_hot mean
     - fast_hot sigma
     - fast_hot worst
   * - calibrated error
     - -0.231%
     - 0.134%
     - -0.391%
     - 0.313%
     - 0.211%
     - 0.811%
   * - channel 1 offset
     - -8.7 mV
     - 21.5 mV
     - -58.1 mV
     - -9.3 mV
     - 23.5 mV
     - -63.3 mV
   * - channel 2 offset
     - 2.8 mV
     - 28.3 mV
     - 58.2 mV
     - 3.9 mV
     - 30.1 mV
     - 60.6 mV

Every sample meets error_mismatch (3%). Four of the 50 channel outputs at
each corner have an offset above the plan's 50 mV target (8%), as the
design review's case M1 expects. The calibration removes the offset from
the reading. The error histogram is shown below.

.. image:: mismatch_error.png

6 Calibration
=============

A reading is taken in both LO polarities, each 3 us after its excitation
starts. The calibration is made once, at 27 C and 3.3 V, on each part, and
its coefficients are held across supply and temperature. It takes the
following steps.

1. With the excitation off, record each channel's differential output in
   both polarities (pol high, then pol low). These are the offsets.
2. With a known 20 ohm Re(Z_TX) at the excitation frequency, record both
   outputs in both polarities.
3. Form each channel's signal as half the difference of the two
   polarities, less the same half-difference of the offsets:
   V = ((on_straight - off_straight) - (on_reversed - off_reversed)) / 2.
4. The gain coefficient is k = (1 + 20 ohm / R_L) / (V1/V2) at 20 ohm.

Each later reading forms V1 and V2 in the same way, with the offsets held
from step 1, and gives Re(Z_TX) = (k V1/V2 - 1) R_L. The coefficients held
by the system are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 60

   * - Coefficient
     - Content
   * - off_straight, off_reversed
     - outputs of both channels with the excitation off, each polarity
   * - k
     - gain coefficient from the 20 ohm calibration
   * - R_L
     - the load resistor, 50 ohm

The arithmetic is bamir/calibration.py, which both the transistor readout
and the model use.

7 Model
=======

bamir/model.py computes each channel's output from the converter gains,
phases and input admittances, the multipliers' conversion gain at their rf
and LO amplitudes, the multiplier's own phase between its rf and LO paths,
the level-shifter and filter DC gains, the filter's step residue at 3 us and
its 2f attenuation, and each channel's offset in each polarity. The
resonator is solved analytically with the converters' input admittance on
Vin and Vout. The parameters come from three block decks in benches/
(model_frontend.sp, model_multiplier.sp and model_channel.sp), run through
the drawn core's extracted netlist at the corner and at the calibration
point with the same process and sample, and the held calibration goes
through bamir/calibration.py.

The model's agreement with the transistor readout at 10 and 30 ohm is given
in the following table (agreement testbench of the CI run).

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistor 10 ohm
     - Model 10 ohm
     - Transistor 30 ohm
     - Model 30 ohm
     - Worst difference
   * - slow_cold
     - 9.983
     - 9.990
     - 29.961
     - 29.966
     - 0.066%
   * - fast_hot
     - 10.024
     - 10.019
     - 30.019
     - 30.021
     - 0.052%

Noise is an estimate, because the multiplier is time-varying and ngspice has
no periodic noise analysis. The multipliers, level shifters, filters and
reference are simulated with .noise with the LO held static at eight levels,
its amplitude times sin((k + 1/2) pi/8) for k = 0 to 3 with both signs, and
the spectra are averaged as power. The quads' noise is largest near the LO's
zero crossings and the rf path's gain near its peaks. On the design before
the noise work the model read 278.1 uV of channel noise at tt, against
268.6 uV from the two extremes alone in the CI run on 88d80c3, which is 7%
more noise power.
The converters' noise near 30 MHz is taken from .noise at their rf outputs
and mixed down with the conversion gain. A reading is half the difference of
two polarity outputs 3 us apart, which weights the output noise by
sin^2(pi f 3 us), and the ratio's noise keeps the correlation between the
channels. The kit's rppd and rhigh make exactly their thermal noise in
.noise (``make resistor-noise`` gives 4kTR within 0.02% at each corner).
The energy of a reading is taken as the quiescent supply current times vdd
over the 8 us from en rising to the second reading, which leaves out the
inrush. At tt it is 63.45 nJ, against 63.85 nJ with the inrush from the
energy testbench (both from the CI run of section 9). Section 5.7 gives the noise figures.

band_error is out of reach. At 10 MHz the resonator has X = -1505 ohm and at
50 MHz X = +604 ohm, so an effective phase p between the rf and LO paths
moves a reading by X tan(p). At 10 ohm and 10 MHz the 5% limit allows
0.02 degree, where the design holds about 1 degree at 30 MHz. The converters'
input capacitance on Vout moves the reading by -X w C_in R_L, which is
+4.4% at 10 MHz. The three attempts recorded by ``make band-attempts`` in
doc/attempts/band_error_1.txt to band_error_3.txt are given in the
following table, from its run on the design with resistor loads and the
core extracted. The converters' rf and LO bias resistors set high-pass
corners near 0.15 and 0.2 MHz, whose phases part at 10 MHz, so their values
are chosen together (BAMIR design failures, item 9.6). The second and third are model variants that are not in the
design. With every block drawn, band_error as built reads 112%, 112% and
213% at tt, slow_cold and fast_hot (CI run of section 9); the attempts were
not run again.

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt
     - slow_cold
     - fast_hot
   * - 1, as built
     - 45%
     - 178%
     - 149%
   * - 2, multiplier phase trimmed at each frequency
     - 4.3%
     - 3.2%
     - 8.4%
   * - 3, phase trimmed and no converter input load
     - 5.8%
     - 7.0%
     - 5.3%

8 Layout
========

8.1 Drawn blocks
----------------

Every block of the readout is drawn, each by a short KLayout script of its
own in layout/ with the kit's PCells, and layout/draw.py holds the helpers
that every script repeats (rectangles, vias, PCells, labels and guard
rings). ``make layout`` writes each GDS and its picture into build/gds.
``make extract`` extracts each block with ``signoff extract``, capacitance
only, and bamir/fingers.py merges its parallel fingers; every row of the
readout simulates the extracted netlists of all four cells. In the CI run
of section 9 each cell had no DRC violation and matched LVS: the core with
108 devices and 31 ports, the converter 41 and 14, the reference 58 and 10
and the filter network 20 and 9, with 3600, 966, 1874 and 673 fF of wiring
extracted. The blocks are given in the following table, with the cells'
area_um2 figures from that run.

.. list-table::
   :header-rows: 1
   :widths: 14 12 10 44 20

   * - Cell
     - Area
     - Used
     - Matching
     - Planted LVS fault
   * - bamir_core
     - 62,122 um2
     - 1
     - The two channels mirrored about the centre line. Quad and rf pairs
       common-centroid, loads and CM-sense resistors interdigitated with
       dummies. The LO dummy copies the quads' shape, orientation and order
       beside them, so lo1p and lo1n carry 143.5 and 148.4 fF against 143.5
       and 145.7 fF on lop and lon.
     - a crossed quad gate
   * - bamir_s2d
     - 13,465 um2
     - 2
     - The splitter's source side and drain side mirror images, R_D and R_S
       interdigitated about the splitter between vss dummies, the coupling
       capacitors as matched pairs on equal routes, both crossbars drawn
       alike. lop and lon carry 14.23 and 14.56 fF.
     - the PMOS LO crossbar's gates on pol and pol_n exchanged
   * - bamir_ref
     - 31,677 um2
     - 1
     - The K = 4 core pair as units of two fingers, common-centroid in the
       order bbabbbbabb between dummies, the PMOS mirror row symmetric about
       its centre, the vcm_ref divider units interdigitated so that the upper
       and lower halves share one centroid. XC6 is two units within MIM.g.
       The vcm_hi boost leg repeats the units of XM10, XM11 and XR9, and its
       switched nets run beside no bias line.
     - the XM1 and XM2 units swapped
   * - bamir_mfb
     - 35,910 um2
     - 2
     - The p and n halves mirror images. C1 is eight 59.9 um units in a ring
       about the 2 x 2 array of 30.97 um C2 units, C1 of the p half at the
       corners and of the n half at the edges, so both share the array's
       centroid; the resistor strips of the halves alternate with a dummy at
       each end. One Metal5 vss sheet covers what lies under the C1 units.
     - C2's plates routed by array half

The drawn blocks come to 192,549 um2 (the core, two converters, the
reference and two filter networks), or 0.193 mm2 of devices and their
own wiring against the macro goal of 0.2 mm2. The floorplan of section 8.2
places them in a box of 626 x 420 um, 0.263 mm2 before a supply ring, which
is over the goal: the box holds 18 um routing gaps beside the core and the
converters, a 40 um strip under each filter network and a free corner of
159 x 190 um above the second filter network. The reference, now 152 x
208 um with the vcm_hi boost leg, no longer fits its place of 140 x 156 um
in that floorplan; the floorplan and the wire capacitors of bamir_top are
made again with the macro, which is assembled and extracted as one cell
after this layout. The goal is judged on that cell.

The drawn blocks are shown below, from layout/plot.py.

.. image:: bamir_blocks.png

8.2 Floorplan
-------------

The blocks stand as in the following sketch (not to scale, coordinates in
um, y upwards, the core's centre line at x = 0). The converters stand above
the core, the Vin converter over channel 1 and the Vout converter, mirrored,
over channel 2, so that each rf pair runs straight down into its multiplier.
Each filter network stands beside its channel's OTA, turned so that its
ports face the core. The reference is sketched at its size before the
vcm_hi boost leg, which it no longer fits (section 8.1).

::

           x = -313      -173 -154       -9  9         154              313
    y = 420 +----------------------------------------------------------------+
            |  top channel (y 408 to 420): lop lon, lo1p lo1n, Metal4 pairs  |
    y = 408 +-----------+  +------------+  +------------+                    |
            | bamir_ref |  | bamir_s2d  |  | bamir_s2d  |                    |
            |    R0     |  | Vin, R0    |  | Vout, MY   |       free         |
    y = 315 |           |  +------------+  +------------+                    |
            |           |  lower channel (y 295 to 315): rf pairs, bias      |
    y = 295 |           | +------------------------------+                   |
    y = 252 +-----------+ |                              |                   |
    y = 230 +-----------+ |          bamir_core          | +-----------+     |
            | bamir_mfb |=|  channel 1  |x=0| channel 2  |=| bamir_mfb |     |
            | 1, R90    | |                              | | 2, mirror |     |
    y = 40  +-----------+ |                              | +-----------+     |
    y = 0   +-------------+------------------------------+-------------------+
           x = -313    -123 -105                    105  123              313

The nets between the blocks run as in the following table. Lines are
0.3 um wide at 1.0 um spacing, or at 1.2 um where they continue the core's
centre tracks. Every rf and LO pair runs between vss shields. bamir_top
carries a capacitor to vss for each net and one for each pair of neighbours,
from the kit's Magic extraction rules for the middle one of five such lines
(Metal3 39.2 aF per um to each neighbour at 1.0 um, 32.5 aF at 1.2 um and
13 to 15 aF to the substrate; Metal4 49.5 aF per um to each neighbour at
1.0 um and 9.4 aF to the substrate), with a shield counted as vss.

.. list-table::
   :header-rows: 1
   :widths: 22 12 40 13 13

   * - Nets
     - Length
     - Route
     - To vss
     - Pair
   * - lop lon, lo1p lo1n
     - 200 um
     - 85 um Metal4 in the top channel, 93 um Metal3 down the gap between
       the converters, 20 um Metal3 among the core's centre tracks
     - 12.75 and 13.40 fF
     - 4.21 fF
   * - rf1p rf1n, rf2p rf2n
     - 95 um
     - 35 um Metal4 in the lower channel, 55 um Metal3 down the core's
       side, a 5 um stub
     - 5.14 fF
     - 3.89 fF
   * - sum, ls, fb, vdc pairs
     - 40 to 195 um
     - Metal3 pairs in the gap beside the core
     - 2.10 to 10.22 fF
     - 1.57 to 5.29 fF
   * - en en_n vbp vbn vcm_ref
     - 200 um
     - Metal4 in the lower channel, in the order vss en en_n vss vbp vbn
       vcm_ref vss
     - 1.88 to 14.28 fF
     - 9.90 fF
   * - rel_n en_n vbp vcm_lo vcm_hi
     - 500 um
     - Metal4 and Metal3 to both converters, in the order vss rel_n en_n
       vss vbp vcm_lo vcm_hi vss
     - 4.70 to 41.23 fF
     - 24.75 fF
   * - pol pol_n
     - 450 um
     - a pair between vss shields from their pins
     - 26.51 fF
     - 22.28 fF
   * - vin, vout
     - 72 um
     - TopMetal1 from the pins to each converter's input plate
     - 2.0 fF
     -

8.3 Coupling between the channels
---------------------------------

A capacitance between the rf nets of the two channels adds a term to the
ratio that the calibration at 20 ohm cannot remove. ``make crosstalk`` (on
commit 8016e69) runs the readout at tt as built and with 20 fF added in
bamir_top between two nets, each in a copy of the tree. The shifts of the
reading errors are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - 20 fF between
     - Shift at 10 ohm
     - Shift at 30 ohm
     - Largest coupling for 0.05%
   * - rf1p and rf2p
     - +0.730%
     - -0.295%
     - 1.37 fF
   * - lop and rf1p
     - -0.094%
     - +0.040%
     - 10.6 fF

Without the added capacitors the errors are +0.104% at 10 ohm and -0.010%
at 30 ohm. In the floorplan the rf pairs of the two channels stand more
than 170 um apart, and lop more than 90 um from rf1p, with vss shields
between them. bamir_top therefore holds no capacitor between these nets.
What remains of it is measured once the macro is extracted as one cell;
the limits above hold for it.

9 Verification
==============

CI runs ``.ci/run`` on a clean clone, which builds the gm/ID tables, runs
pytest, draws and extracts every cell and runs ``signoff run`` on
signoff/bamir.toml, bamir_core.toml, bamir_s2d.toml, bamir_ref.toml and
bamir_mfb.toml side by side. The figures of sections 4, 7 and 8.1 come from
its run on commit 0645151 with an empty HOME, which took 1713 s (28 min
33 s) and 191.4 CPU minutes for the whole run on 8 cores, with every
simulation but the model's block decks on the KLU solver. It ended in
SIGNOFF PASS for all five configurations, with signoff/pending holding only
the macro, which is not yet assembled. The last run, on commit 6d66376,
which changes only comments and the corners of ``make phase``, gave every
row the same figure in 1776 s (29 min 36 s) and 197.2 CPU minutes. Each
figure of this datasheet is rerun by the command in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Figure
     - Command
   * - Section 4, every row
     - ``make check`` (``signoff run`` on each configuration)
   * - One row at one corner
     - ``signoff sim signoff/bamir.toml BENCH --corner CORNER``
   * - Model block parameters, section 4
     - ``signoff sim signoff/bamir.toml model --corner tt,slow_cold,fast_hot``
   * - Model agreement, section 7
     - ``signoff sim signoff/bamir.toml agreement --corner slow_cold,fast_hot``
   * - Model curves, sections 5.1 to 5.4 and 5.7
     - ``make model-records``
   * - Filter settling and OTA loops, sections 5.5 and 5.6
     - ``make curves``
   * - band_error attempts, section 7
     - ``make band-attempts``
   * - Noise breakdown and noise attempts, section 5.7
     - ``make noise-breakdown`` and ``make noise-attempts``
   * - Multiplier flatness, section 5.7
     - ``make mixer-linearity``
   * - Mismatch record, section 5.9
     - ``make mismatch-record``
   * - Resistor noise, section 7
     - ``make resistor-noise``
   * - Power-down rows, section 4
     - ``signoff sim signoff/bamir.toml powerdown wake enable energy``
   * - Wake-up plot, section 5.8
     - ``make wake-plot``
   * - Readout after a wake-up and mode changes, section 3.1
     - ``make wake-readout`` and ``make mode-changes``
   * - Wake-up at 85 C and 3.0 V, section 3.1
     - ``make wake-crossings``
   * - Layout pictures, section 8.1
     - ``make layout``
   * - Areas, DRC and LVS of the drawn blocks, section 8.1
     - ``signoff run`` on signoff/bamir_core.toml, bamir_s2d.toml,
       bamir_ref.toml and bamir_mfb.toml
   * - Coupling between the channels, section 8.3
     - ``make crosstalk``
   * - Effective phase, sections 5.3 and 5.4
     - ``make phase`` and ``make crossings``

10 Open items
=============

The stretch rows band_error and noise_sigma are unmet. They gate nothing and
are printed by every run. noise_sigma reads 0.197 ohm at fast_hot after
three recorded attempts (section 5.7), and band_error 213% at fast_hot
(section 7). The wake-up at ss, 85 C and 3.0 V with wcs passives, a
crossing that no row holds, meets 0.1% with 2% of margin (section 3.1):
there the rf coupling nodes are still relaxing towards vcm_lo at the
reading. Block targets of the design plan that no row holds, and that
are missed, are recorded in the design review table: the converter gain,
the filter f0 at the ss, -20 C and bcs crossing and the filter output
offset on a share of channels (section 5.9). Every block is drawn, but the
macro is not yet assembled and extracted as one cell, which signoff/pending
lists, so the locked row error_corners of the macro is not run: the
floorplan's box of 0.263 mm2 is over the 0.2 mm2 goal and no longer holds
the redrawn reference (section 8.1), the coupling between
the channels rests on the floorplan's spacing (section 8.3), and the
effective phase, which reaches -1.31 deg at fast_hot and -1.67 deg at ff,
-20 C and 3.6 V with the blocks drawn, is re-centred on that extraction.
There is no logic, so there is no logic testbench, reset test or OpenROAD
flow.
