* ============================================================================
* bamir_mfb.spice  MFB low-pass network and output isolation
* ============================================================================
.subckt bamir_mfb vss inp inn sump sumn fbp fbn vdcp vdcn

XR1P  inp   xp    vss   rppd w=2u l=142u b=0   ; 18.4k, the level shifter adds about 1.5k
XR1N  inn   xn    vss   rppd w=2u l=142u b=0
XR2P  fbn   xp    vss   rppd w=2u l=308u b=0   ; 40k, DC gain 2
XR2N  fbp   xn    vss   rppd w=2u l=308u b=0
XR3P  xp    sump  vss   rppd w=2u l=264u b=0   ; 34.3k
XR3N  xn    sumn  vss   rppd w=2u l=264u b=0
XC1P  xp    vss   cap_cmim w=84.7u l=84.7u     ; 10.8p
XC1N  xn    vss   cap_cmim w=84.7u l=84.7u
XC2P  fbn   sump  cap_cmim w=31u   l=31u       ; 1.44p
XC2N  fbp   sumn  cap_cmim w=31u   l=31u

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
