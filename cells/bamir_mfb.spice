* ============================================================================
* bamir_mfb.spice  MFB low-pass network and output isolation
* ============================================================================
.subckt bamir_mfb vss inp inn sump sumn fbp fbn vdcp vdcn

* ---------------------------------------------------------------- network
* Half the impedance of a 40k-feedback network, so the resistors' noise into
* the summing nodes halves at no current. The level shifter's output
* resistance adds to R1 and bounds how far it can go down.
XR1P  inp   xp    vss   rppd w=2u l=65u  b=0   ; 8.4k, the level shifter adds about 1.5k
XR1N  inn   xn    vss   rppd w=2u l=65u  b=0
XR2P  fbn   xp    vss   rppd w=2u l=154u b=0   ; 20k, DC gain 2
XR2N  fbp   xn    vss   rppd w=2u l=154u b=0
XR3P  xp    sump  vss   rppd w=2u l=132u b=0   ; 17.2k
XR3N  xn    sumn  vss   rppd w=2u l=132u b=0
XC1P  xp    vss   cap_cmim w=119.8u l=119.8u   ; 21.6p
XC1N  xn    vss   cap_cmim w=119.8u l=119.8u
XC2P  fbn   sump  cap_cmim w=43.8u  l=43.8u    ; 2.9p
XC2N  fbp   sumn  cap_cmim w=43.8u  l=43.8u

* ---------------------------------------------------------------- output isolation
XRISOP fbp  vdcp  vss   rppd w=2u l=7.5u b=0   ; 1k
XRISON fbn  vdcn  vss   rppd w=2u l=7.5u b=0

* ---------------------------------------------------------------- wire load
Cw1   xp    vss   10f
Cw2   xn    vss   10f
Cw3   sump  vss   5f
Cw4   sumn  vss   5f
Cw5   fbp   vss   10f
Cw6   fbn   vss   10f

.ends bamir_mfb
