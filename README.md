# BAMIR

BAMIR is the impedance-readout front end of a wound-monitoring patch chip, on
IHP SG13G2 with sg13_hv MOS, for a 3.0 to 3.6 V supply and -20 to 85 C. It
reads the real part of a TX coil's impedance from the voltages at both ends
of its series resonator. Channel 1 multiplies Vin, the drive node after the
50 ohm source, by Vout, the voltage across R_L = 50 ohm. Channel 2 squares
Vout. Each channel ends in a fully differential second-order low-pass filter,
and the reading is Re(Z_TX) = (k VDC1/VDC2 - 1) R_L with a gain coefficient k
from a calibration at 20 ohm.

The LO polarity of both multipliers is reversed by the pins pol and pol_n,
and a reading is half the difference of the two polarities, so static offsets
and their drift cancel. Both LO ports are driven from the Vout converter,
whose weak-inversion quads then share one amplitude-dependent factor that
cancels in the ratio. Every bias comes from a constant-gm reference.

## 1 Block diagram

The signal path and the bias lines are shown below. Every block is drawn.
The two multipliers, level shifters, filter OTAs and the LO dummy load are
one cell, bamir_core, mirrored about its centre line; the reference
(bamir_ref), the converter (bamir_s2d, used twice) and the MFB network
(bamir_mfb, used twice) are cells of their own.

```
 50 ohm        L_TX  C_TX  R_TX
 source --+-- vin --UUU---||---/\/\--+-- vout
          |                          |
          |                         R_L 50 ohm
     bamir_s2d (in)             bamir_s2d (out) <-- pol, pol_n, en_n, rel_n
   rf |    lo1                   rf |    lo
      |     |                       |     +--------------------+
 +----|-----|-----------------------|-----|--------------------|---+
 |    v     +-> bamir_lo_dummy      v     |                    |   |
 |    |          bamir_core         |     |                    |   |
 |  bamir_mixer <-- lo -------------|-----+                    |   |
 |    |  rf = vin, lo = vout    bamir_mixer <-- lo ------------+   |
 |    |                             |  rf = vout, lo = vout        |
 |  bamir_ls                      bamir_ls                         |
 |  bamir_ota                     bamir_ota                        |
 +----|-----------------------------|------------------------------+
   bamir_mfb -> Riso             bamir_mfb -> Riso
   vdc1p, vdc1n                  vdc2p, vdc2n

 en --> bamir_ref -> vbn, vbp, vcm_lo, vcm_hi, vcm_ref, en_n, rel_n to every block
```

Each multiplier runs its rf pair into rppd source resistors with no tail
sink, feeds part of the rf current to the quad from a PMOS bleed, and loads
the weak-inversion quad with a pair of rppd resistors to vdd. bamir_ref sets
the rf gates and the quad gates from replica legs of these devices.

The blocks are listed in the following table. Each block is one subcircuit
in cells/, with the reason for each size beside the device.

| Block | File | Ports |
|---|---|---|
| reference | cells/bamir_ref.spice | vdd vss vbn vbp vcm_lo vcm_hi vcm_ref en en_n rel_n |
| converter | cells/bamir_s2d.spice | vdd vss in rfp rfn lop lon pol pol_n vbp vcm_lo vcm_hi en_n rel_n |
| LO dummy load | cells/bamir_lo_dummy.spice | vdd vss lop lon vbn |
| multiplier | cells/bamir_mixer.spice | vdd vss rfp rfn lop lon outp outn vbp |
| level shifter | cells/bamir_ls.spice | vdd vss inp inn outp outn vbn en_n |
| filter OTA | cells/bamir_ota.spice | vdd vss inp inn outp outn cmp cmn vcm_ref vbn vbp en en_n |
| drawn core | cells/bamir_core.spice | vdd vss vbn vbp vcm_ref lop lon lo1p lo1n rf1p rf1n rf2p rf2n ls1p ls1n ls2p ls2n sum1p sum1n sum2p sum2n out1p out1n out2p out2n cm1p cm1n cm2p cm2n en en_n |
| MFB network | cells/bamir_mfb.spice | vss inp inn sump sumn fbp fbn vdcp vdcn |
| top | cells/bamir_top.spice | vdd vss vin vout pol pol_n en vdc1p vdc1n vdc2p vdc2n |

The core's OTA outputs (outNp, outNn) and CM-sense inputs (cmNp, cmNn) are
separate ports, which the top level ties together, so a loop probe can sit
between them. The core's lo1p and lo1n are the Vin converter's LO outputs,
which load the LO dummy drawn beside the quads.

Each cell is drawn by its own script, layout/bamir_core.py, bamir_s2d.py,
bamir_ref.py and bamir_mfb.py, and layout/draw.py holds the helpers they
share (`make layout`). Their areas are given in the following table, from
the CI run of section 4. Each has DRC with zero errors and LVS matched in
that run. The floorplan, the nets between the blocks and their capacitors
in cells/bamir_top.spice are given in the datasheet, section 8.

| Cell | Used | Area |
|---|---|---|
| bamir_core | 1 | 62,122 um2 |
| bamir_s2d | 2 | 13,465 um2 |
| bamir_ref | 1 | 31,677 um2 |
| bamir_mfb | 2 | 35,910 um2 |
| all blocks | | 192,549 um2, against the macro goal of 200,000 um2 |

The floorplan places the blocks in a box of 626 x 420 um, 0.263 mm2, which
is over the goal (datasheet, section 8.1). The reference, now 152 x 208 um
with the vcm_hi boost leg, no longer fits its place of 140 x 156 um there;
the floorplan and bamir_top's wire capacitors are made again with the
macro, which is assembled and extracted as one cell after this drawing. The picture below is
build/gds/bamir_blocks.png, which layout/plot.py writes from the GDS,
copied into doc/.

![drawn blocks](doc/bamir_blocks.png)

The top pins are listed in the following table.

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V |
| vin | input | drive node after the 50 ohm source |
| vout | input | node across R_L |
| pol, pol_n | input | LO polarity, complementary 0 and vdd levels (pol high is straight) |
| en | input | power-down, 0 and vdd levels, high is on |
| vdc1p, vdc1n | output | channel 1 filter output, through Riso |
| vdc2p, vdc2n | output | channel 2 filter output, through Riso |

With en low every block is switched off and no node floats: the reference
pulls its gate and bias lines to the rails, the converters' splitters lose
their bias, the OTAs hold the filter outputs at vss and the level shifters'
followers lose their drain supply. After en rises the converters' coupling
nodes stay clamped to their bias lines until rel_n falls, 1.2 to 1.8 us
later, which an rppd and cap_cmim delay in bamir_ref sets; meanwhile a
second replica leg on vcm_hi settles it before the earliest release, so the
LO nodes are released at their bias. The excitation
must be off while en is low and start no earlier than 2 us after en rises,
and each reading is taken 3 us after the excitation starts. A reading then
takes 63.8 nJ at tt, wake-up included (energy testbench, the CI run of section 4). The datasheet (section 3.1) gives the timing.

The calibration coefficients are held off chip, since BAMIR has no logic.
For the same reason there is no logic testbench, reset test or OpenROAD
flow. The datasheet is doc/datasheet.rst.

## 2 Results

Every row of the five configurations is given in the following table,
which agrees with the datasheet (doc/datasheet.rst, section 4). The figures
come from `signoff run` on each configuration in the CI run recorded in
section 4, which simulates every block from its extracted, finger-merged
netlist with the wire and coupling capacitors of cells/bamir_top.spice.
Each figure is the worst over the row's corners: tt, slow_cold and fast_hot
unless the row names one, and for error_mismatch five fixed-seed samples at
slow_cold and fast_hot each. The last column before the status comes from
the CI run on 143863d, with only the core drawn.

| Row | Limit | Every block drawn | Only the core drawn | Status |
|---|---|---|---|---|
| function_typical, uncalibrated error at 20 ohm | at most 10% | 0.095%, tt | 0.34%, tt | met |
| function_corners | at most 10% | 0.27%, fast_hot | 0.46%, fast_hot | met |
| error_typical, calibrated error at 10 and 30 ohm | at most 1.5% | 0.102%, tt | 0.097%, tt | met |
| error_corners | at most 3% | 0.24%, fast_hot | 0.24%, fast_hot | met |
| error_mismatch | at most 3% | 0.50%, fast_hot sample 4 | 0.47%, fast_hot sample 1 | met |
| error_fast_hot_low_supply, fast_hot at 3.0 V | at most 3% | 0.20%, fast_hot at 3.0 V | 0.24%, fast_hot at 3.0 V | met |
| settling, 3 us after the excitation starts | at most 0.1% | 0.0028%, fast_hot | 0.0030%, fast_hot | met |
| output_common_mode, 10 to 50 MHz | at most 50 mV | 7.2 mV, fast_hot, 30 MHz | 7.2 mV, fast_hot, 30 MHz | met |
| ota_pm_differential, 1 and 20 pF | at least 55 deg | 75.0 deg, fast_hot, 1 pF | 75.9 deg, fast_hot, 1 pF | met |
| ota_pm_common_mode, 1 and 20 pF | at least 50 deg | 64.0 deg, fast_hot, 20 pF | 64.2 deg, fast_hot, 20 pF | met |
| ota_pm_differential_between_loads, 2, 5 and 10 pF | at least 55 deg | 73.5 deg, fast_hot, 2 pF | 74.3 deg, fast_hot, 2 pF | met |
| ota_pm_common_mode_between_loads, 2, 5 and 10 pF | at least 50 deg | 61.1 deg, fast_hot, 10 pF | 61.3 deg, fast_hot, 10 pF | met |
| reference_startup, 1 us and 1 ms ramps | 95 to 105% | 99.9999%, fast_hot, 1 us ramp | 99.998%, tt, 1 us ramp | met |
| supply_current | at most 3.8 mA | 2.40 mA, tt | 2.43 mA, tt | met |
| powerdown_current, en low | at most 1 uA | 0.013 uA, fast_hot | 0.012 uA, fast_hot | met |
| wake_settling, 5 us after en rises | at most 0.1% | 0.077%, slow_cold | 0.034%, fast_hot | met |
| wake_settling_fast_hot_low_supply, fast_hot at 3.0 V | at most 0.1% | 0.013%, fast_hot at 3.0 V | not built | met |
| wake_lo_balance, 5 and 8 us after en rises | at most 0.5 mV | 0.26 mV, slow_cold | 0.25 mV, slow_cold | met |
| wake_release, clamp release after en rises | at most 2 us | 1.84 us, slow_cold | 1.79 us, slow_cold | met |
| enable_startup, reference from en | 95 to 105% | 99.9999%, fast_hot | 99.998%, tt | met |
| energy_per_reading, wake-up and both polarities | at most 65 nJ | 63.8 nJ, tt | 64.6 nJ, tt | met |
| bamir_core: ota_pm_differential, drawn core, 1 and 20 pF | at least 55 deg | 76.0 deg, fast_hot, 1 pF | 75.9 deg, fast_hot, 1 pF | met |
| bamir_s2d: error_corners, converters drawn | at most 3% | 0.24%, fast_hot | not built | met |
| bamir_ref: reference_startup, reference drawn, 1 us and 1 ms ramps | 95 to 105% | 99.9999%, fast_hot, 1 us ramp | not built | met |
| bamir_mfb: settling, filter networks drawn | at most 0.1% | 0.0028%, fast_hot | not built | met |
| model_agreement, model against transistors at 10 and 30 ohm | at most 1% | 0.066%, slow_cold | 0.086%, slow_cold | met |
| band_error (stretch, model), 10 and 50 MHz | at most 5% | 213%, fast_hot | 178%, slow_cold | unmet, gates nothing |
| noise_sigma (stretch, model estimate), 20 ohm | at most 0.1 ohm | 0.197 ohm, fast_hot | 0.176 ohm, fast_hot | unmet, gates nothing |

The two between-loads rows, error_fast_hot_low_supply and the seven
power-down rows are the project's own. The first two hold the loads between
the locked 1 and 20 pF, where Riso puts the lowest margin, and the third
and wake_settling_fast_hot_low_supply hold the crossing of the ff process,
85 C and 3.0 V, where the converter once failed and where the LO nodes were
once released below vcm_hi. The wake testbench takes its final value 20 us
after the excitation starts, and took it 8 us after in the column with only
the core drawn. Each drawn cell has DRC with zero errors and LVS matched in the same
run, and each cell's configuration plants one slip for LVS to catch: a
crossed quad gate in the core, the PMOS LO crossbar's gates on pol and
pol_n exchanged in the converter, the K = 1 and K = 4 units swapped in the
reference and C2's plates routed by array half in the filter network. LVS
caught each. The circuit faults of bamir.toml, the reference without its
start-up leg and a shortened Riso, are built into the layout by `make
extract` and fail reference_startup (1.3e-8% at slow_cold) and
ota_pm_differential (51.9 deg at tt, 20 pF). signoff/pending holds one
row: the macro is not yet assembled, so the locked row error_corners of
bamir_top is not run.

band_error and noise_sigma moved with the drawing. The effective phase
moved by -0.32 to -0.50 degree (below), which the frequency sweep's large
reactance turns into the larger band_error. The drawn converters' gain fell
from 0.663 to 0.672 to 0.625 to 0.640 and their LO gain from 0.537 to 0.562
to 0.510 to 0.539 (doc/design_review.rst, section 4.8), and the model's
reading sigma rose with them: sigma^2 E is now 1.08, 0.39 and 3.75 ohm^2 nJ
at tt, slow_cold and fast_hot, against 0.89, 0.33 and 3.04 (the CI run
prints 4.17 at fast_hot from an operating point that fell back to the
transient start; datasheet, section 5.7). No run has
separated the share of each gain from that of the wiring.

Drawing the converters, the reference and the filter networks moved the
thin figures as given in the following table, each at tt, slow_cold and
fast_hot. "Before" is commit 1f1262b, with only the core drawn, and
"drawn" is commit 8016e69 with every block drawn and bamir_top's wire and
coupling capacitors; both come from `signoff sim signoff/bamir.toml wake
energy` at the three corners and from `make phase`. "Boosted" is the design
with the vcm_hi boost leg, from the CI run on 0645151 (energy at tt only)
and `make phase` on that design; its wake testbench takes the final value
20 us after the excitation starts, the others 8 us after.

| Figure | Limit or target | Before | Drawn | Boosted |
|---|---|---|---|---|
| wake_release | at most 2 us | 1.459, 1.789, 1.183 us | 1.493, 1.830, 1.212 us | 1.500, 1.839, 1.218 us |
| energy_per_reading (row at tt only) | at most 65 nJ | 64.62, 44.69, 97.66 nJ | 63.35, 43.79, 95.75 nJ | 63.85 nJ at tt |
| wake_settling | at most 0.1% | 0.0028, 0.0143, 0.0344% | 0.0093, 0.0590, 0.0440% | 0.0125, 0.0767, 0.0006% |
| wake_lo_balance | at most 0.5 mV | 0.165, 0.247, 0.060 mV | 0.314, 0.413, 0.105 mV | 0.231, 0.258, 0.122 mV |
| effective phase | 1 degree, plan | -0.40, +0.81, -0.94 deg | -0.79, +0.43, -1.31 deg | -0.79, +0.42, -1.31 deg |
| effective phase, ff -20 C 3.6 V bcs and ss 85 C 3.0 V wcs | 1 degree, plan | -1.34, +0.65 deg | -1.67, +0.14 deg | -1.66, +0.14 deg |

Drawing delays the clamp release by 29 to 41 ns, of which the reference's
own ndly node is about 20 ns at slow_cold (BAMIR design failures, item
10.11); it stays 170 ns inside the 2 us there, so the delay's RC is
unchanged. The
energy fell by 1.3 nJ at tt, and no change added
supply current. The drawn converters load their LO and splitter nodes
with the rel_n line's coupling, which moves wake_lo_balance and
wake_settling (item 10.12); both stay within their limits. The phase is
re-centred on the macro extracted as one cell.

Block targets of the plan that no row holds are recorded in
doc/design_review.rst, section 4. They are met except for three: the drawn
converter's gain is 0.62 to 0.64 over the corners and crossings against
0.72 to 0.80, f0 of the filter reaches 1.21 MHz at the crossing of ss,
-20 C and bcs passives against 1.2 MHz (1.19 MHz at fast_hot), and the
filter output offset target of 50 mV was missed by 4 of 50 channel outputs
at each of slow_cold and fast_hot (`make mismatch-record`, at most 63 mV,
with only the core drawn; not rerun). With every block drawn the multiplier
is flat within 0.060% from 62.5 to 100 mV rf (`make mixer-linearity`) and
within 0.058% at the four crossings (`make crossings`). The model puts the effective phase between the rf and LO paths
at -0.79, +0.44 and -1.31 degrees at tt, slow_cold and fast_hot, as `make
phase` reads it. The design review cases and the runs that cover them are
in doc/design_review.rst, and the failures met during design are in
doc/failures.rst.

Three noise attempts are recorded in doc/attempts (`make noise-attempts`).
The design keeps the multipliers' resistor loads and the MFB network at half
its impedance, which brought the reading sigma at 20 ohm from 0.215 to
0.176 ohm at fast_hot and sigma^2 E from 4.59 to 3.04 ohm^2 nJ with no
added current, with only the core drawn; with every block drawn it reads
0.197 ohm and 3.75 ohm^2 nJ. The third attempt, less quad current, reached
0.122 ohm on the schematic but compressed the multiplier by 0.21% and is
not kept (datasheet, section 5.7).

## 3 Use

The sign-off tool `signoff` must be installed, with ngspice 45, KLayout,
Magic, Netgen and the IHP SG13G2 PDK under $PDK_ROOT. Only a `signoff run`
whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failure is on the pending list.

Two commands do all set-up:

    make readout    # whole circuit at tt: calibrated readings at 10 and 30 ohm
    make check      # pytest, then signoff run on each configuration in signoff/

Both draw every cell and extract it first. The testbenches simulate each
extracted cell with its parallel fingers merged by bamir/fingers.py, because
Magic writes every finger as a device of its own.

Other targets are listed in the following table. Their results are recorded
in doc/design_review.rst, section 4.

| Target | Function |
|---|---|
| make gmid | gm/ID tables of sg13_hv_nmos and sg13_hv_pmos into build/gmid |
| make layout | GDS and PNG of each drawn cell, and the sheet of all four, into build/gds |
| make extract | Magic's netlist of each drawn cell and its finger-merged copy into build/extracted |
| make mixer-linearity | multiplier conversion gain against rf amplitude at each corner |
| make block-gains | converter gains and rf and LO path phases at each corner |
| make mixer-cm | peaking of the multiplier's output common mode at each corner |
| make op-margins | channel offsets, quad margins out of saturation and quad gm/ID per corner and mismatch sample |
| make single-polarity | readout errors per mismatch sample, both polarities and each alone |
| make phase | effective phase between the rf and LO paths, from readings at X = +10 and -10 ohm |
| make crossings | block testbenches and the function testbench at the crossings of the ranges |
| make cmfb-weak | ota testbench with the CMFB compensation weakened, in a copy |
| make tolerance | readout at tt at reltol 1e-4 and 1e-5 |
| make model-records | model sweeps of R_TX, frequency, X, temperature and supply at each corner, and the datasheet curves |
| make band-attempts | band_error as built and with two of its causes removed in the model, written to doc/attempts |
| make noise-breakdown | each device group's share of each channel's output noise at each corner (schematic) |
| make noise-attempts | the three noise_sigma attempts and the design before them, written to doc/attempts |
| make mismatch-record | readout error and filter offsets over 25 fixed-seed samples at slow_cold and fast_hot, and the error histogram |
| make model-fault | the model at tt on the clean tree and with the isolation-resistor fault |
| make resistor-noise | .noise of rppd and rhigh against 4kTR at each corner |
| make curves | OTA loop-gain and filter settling plots for the datasheet |
| make wake-plot | filter outputs and supply current through a wake-up and both polarities, for the datasheet |
| make wake-readout | readout at 10 and 30 ohm, each reading after its own wake-up, calibration of continuous operation held |
| make wake-crossings | wake testbench at 85 C and 3.0 V with the ff, tt and ss processes |
| make mode-changes | en rising and falling at 3.0 and 3.6 V, en low through the supply ramps, pol moved while asleep and en dropped during an excitation |
| make crosstalk | readout at tt as built and with 20 fF between rf1p and rf2p, and between lop and rf1p, each in a copy, and the shift of each error |

## 4 Verification time

CI runs `.ci/run`, which installs the Python packages into .venv, builds the
gm/ID tables, runs pytest, draws and extracts every cell and runs `signoff
run` on the five configurations side by side: bamir with seven cores and
bamir_core, bamir_s2d, bamir_ref and bamir_mfb with one each, every
readout's runs one after another and the model's and agreement's two at a
time (doc/failures.rst, items 10.15 and 10.18), and every simulation but
the model's block decks on ngspice's KLU solver (item 10.16). Its run on
a clean clone of 0645151 with an empty HOME took 1699 s (28 min 19 s) of
wall time from `make gmid` to the end of `make check`, and 1713 s (28 min
33 s) and 191.4 CPU minutes for the whole of `.ci/run` on 8 cores. It
ended in SIGNOFF PASS for all five configurations, with the lock compared
and signoff/pending holding the row of the macro not yet assembled. The
stretch rows band_error and noise_sigma were printed as missed and gate
nothing. The Results table in section 2 comes from that run. The last run,
on 6d66376, which changes only comments and the corners of make phase,
gave every row the same figure and took 1776 s (29 min 36 s) and 197.2
CPU minutes, close to the 30 minutes and 200 CPU minutes of the budget. Three runs before it failed on the way: on 2a57175 the lock check
failed for want of the macro's locked limits, and the run was stopped; on
ddc6299 the OTA testbench's operating point failed at slow_cold and most
others fell back to the transient start, and the run took 35 min and 223
CPU minutes (item 8.11); on ce1ec3e the filter fault was not caught (item
10.17), and the run took 30 min 13 s and 197.9 CPU minutes (item 10.18).

The operating points of all testbenches start from the enable levels at a
pivot tolerance of 1e-18 (doc/failures.rst, items 8.8 and 8.10). The
readout, power-down, wake, energy, enable, start-up, operating-point, OTA,
mode_enable, mode_sequence, model front-end and linearity testbenches fall
back to a transient from a supply ramp where
Newton, gmin and source stepping fail (items 9.2 and 10.13); the others
take ngspice's own transient start, which signoff notes where it was used
(function, settle and cm in the last run, and the OTA testbench, whose
supply-ramp fallback it notes alike).

The transient testbenches integrate with the trapezoidal method at a 0.5 ns
maximum step, which reads an ideal readout exactly (BAMIR design failures,
section 5.4); the wake testbench, which runs to 22 us, takes a 1 ns step,
which moves its settling error by at most 0.001%. The readout at tt with
the core extracted gave a worst error of 0.0660% at reltol 1e-4 and
0.0642% at 1e-5 (`make tolerance`), so CI runs at 1e-4.
