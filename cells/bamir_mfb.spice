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

* C1 and C2 are drawn as common-centroid arrays of units within the kit's
* largest MIM device (5,625 um2), and written here unit by unit so that LVS
* compares the same area and perimeter.
XC1PA xp    vss   cap_cmim w=59.9u  l=59.9u    ; 21.6p in four units
XC1PB xp    vss   cap_cmim w=59.9u  l=59.9u
XC1PC xp    vss   cap_cmim w=59.9u  l=59.9u
XC1PD xp    vss   cap_cmim w=59.9u  l=59.9u
XC1NA xn    vss   cap_cmim w=59.9u  l=59.9u
XC1NB xn    vss   cap_cmim w=59.9u  l=59.9u
XC1NC xn    vss   cap_cmim w=59.9u  l=59.9u
XC1ND xn    vss   cap_cmim w=59.9u  l=59.9u
XC2PA fbn   sump  cap_cmim w=30.97u l=30.97u   ; 2.9p in two units
XC2PB fbn   sump  cap_cmim w=30.97u l=30.97u
XC2NA fbp   sumn  cap_cmim w=30.97u l=30.97u
XC2NB fbp   sumn  cap_cmim w=30.97u l=30.97u

* ---------------------------------------------------------------- output isolation
XRISOP fbp  vdcp  vss   rppd w=2u l=7.5u b=0   ; 1k
XRISON fbn  vdcn  vss   rppd w=2u l=7.5u b=0

.ends bamir_mfb
