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

The signal path and the bias lines are shown below.

```
 50 ohm        L_TX  C_TX  R_TX
 source --+-- vin --UUU---||---/\/\--+-- vout
          |                          |
          |                         R_L 50 ohm
     bamir_s2d (in)             bamir_s2d (out) <-- pol, pol_n
   rf |    lo -> dummy           rf |    lo
      |                             |     +--------------------+
      v                             v     |                    |
  bamir_mixer <-- lo ---------------|-----+                    |
      |  rf = vin, lo = vout    bamir_mixer <-- lo ------------+
      |                             |  rf = vout, lo = vout
  bamir_ls                      bamir_ls
  bamir_ota + MFB -> Riso       bamir_ota + MFB -> Riso
   vdc1p, vdc1n                  vdc2p, vdc2n

 bamir_ref -> vbn, vbp, vcm_lo, vcm_hi, vcm_ref to every block
```

The blocks are listed in the following table. Each leaf is one subcircuit
in cells/, with the reason for each size beside the device.

| Block | File | Ports |
|---|---|---|
| reference | cells/bamir_ref.spice | vdd vss vbn vbp vcm_lo vcm_hi vcm_ref |
| converter | cells/bamir_s2d.spice | vdd vss in rfp rfn lop lon pol pol_n vbp vcm_lo vcm_hi |
| multiplier | cells/bamir_mixer.spice | vdd vss rfp rfn lop lon outp outn vbn |
| level shifter | cells/bamir_ls.spice | vdd vss inp inn outp outn vbn |
| filter OTA | cells/bamir_ota.spice | vdd vss inp inn outp outn cmp cmn vcm_ref vbn vbp |
| channel | cells/bamir_channel.spice | vdd vss rfp rfn lop lon vdcp vdcn vbn vbp vcm_ref |
| top | cells/bamir_top.spice | vdd vss vin vout pol pol_n vdc1p vdc1n vdc2p vdc2n |

The top pins are listed in the following table.

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V |
| vin | input | drive node after the 50 ohm source |
| vout | input | node across R_L |
| pol, pol_n | input | LO polarity, complementary 0 and vdd levels (pol high is straight) |
| vdc1p, vdc1n | output | channel 1 filter output, through Riso |
| vdc2p, vdc2n | output | channel 2 filter output, through Riso |

The calibration coefficients are held off chip, since BAMIR has no logic.

## 2 Results

The results of the first transistor cut are given in the following table.
Every figure comes from `signoff run signoff/bamir.toml` on the schematic
(transistors, estimated wire loads, no layout), worst over tt, slow_cold and
fast_hot and, for the mismatch row, over five fixed-seed samples at slow_cold
and fast_hot.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| function_typical, uncalibrated error at 20 ohm | at most 10% | 0.33% | tt | met |
| function_corners | at most 10% | 0.50% | slow_cold | met |
| error_typical, calibrated error at 10 and 30 ohm | at most 1.5% | 0.65% | tt | met |
| error_corners | at most 3% | 0.69% | fast_hot | met |
| error_mismatch | at most 3% | 5.69% | slow_cold, sample 5 | unmet (3 of 10 samples) |
| settling, 3 us after the excitation starts | at most 0.1% | 0.0028% | tt | met |
| output_common_mode, 10 to 50 MHz | at most 50 mV | 4.3 mV | fast_hot, 30 MHz | met |
| ota_pm_differential, 1 and 20 pF | at least 55 deg | 80.6 deg | fast_hot, 1 pF | met |
| ota_pm_common_mode, 1 and 20 pF | at least 50 deg | 69.9 deg | fast_hot, 20 pF | met |
| ota_pm_differential_between_loads, 2, 5 and 10 pF | at least 55 deg | 78.5 deg | fast_hot, 2 pF | met |
| ota_pm_common_mode_between_loads, 2, 5 and 10 pF | at least 50 deg | 67.1 deg | fast_hot, 10 pF | met |
| reference_startup, 1 us and 1 ms ramps | 95 to 105% | 99.998% | tt, 1 us | met |
| supply_current | at most 3.8 mA | 2.79 mA | tt | met |
| model_agreement | at most 1% | not built | | open |
| band_error (stretch, model) | at most 5% | not built | | open |
| noise_sigma (stretch, model) | at most 0.1 ohm | not built | | open |

The last two rows of the OTA are the project's own. They hold the loads
between the locked 1 and 20 pF, where Riso puts the lowest margin. The
mismatch residual of the worst sample is about +0.55 ohm at every R_TX. Open
items are listed in signoff/pending, which CI prints. The design review cases
and the runs that cover them are in doc/design_review.rst, and the failures
met during design are in doc/failures.rst.

## 3 Use

The sign-off tool `signoff` must be installed, with ngspice 45 and the IHP
SG13G2 PDK under $PDK_ROOT. Only a `signoff run` whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the
pending list.

Two commands do all set-up:

    make readout    # whole circuit at tt: calibrated readings at 10, 20 and 30 ohm
    make check      # pytest, then signoff run on each configuration in signoff/

Other targets are listed in the following table.

| Target | Function |
|---|---|
| make gmid | gm/ID tables of sg13_hv_nmos and sg13_hv_pmos into build/gmid |
| make mixer-linearity | conversion gain against rf amplitude at each corner |
| make block-gains | converter gains and rf path phase at each corner |
| make cmfb-weak | ota testbench with the CMFB compensation weakened, in a copy |
| make tolerance | readout at tt at reltol 1e-4 and 1e-5 |

## 4 Verification time

CI runs `.ci/run`, which installs the Python packages into .venv, builds the
gm/ID tables, runs pytest and `signoff run signoff/bamir.toml`. One CI run
took 316 s on this 8-core machine. A whole-circuit transient of 3 us takes about 15 s of
CPU time at reltol 1e-4 and 17.5 s at 1e-5. The readout error at tt moved by
0.004% of reading between the two tolerances (`make tolerance`), so CI uses
1e-4. The transient testbenches integrate with the trapezoidal method at a
0.5 ns maximum step, which reads an ideal readout exactly (BAMIR design failures,
section 5.4).
