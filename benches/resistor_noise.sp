BAMIR resistor noise, rppd and rhigh in .noise against 4kTR
* ============================================================================
* resistor_noise.sp  thermal noise of the kit's poly resistors
* ============================================================================

* ---------------------------------------------------------------- resistance
Vbias  bias  0     {vdd/100}
XR1    bias  m1    0     rppd  w=2u   l=14u  b=0
XR2    bias  m2    0     rhigh w=0.5u l=220u b=0
Vm1    m1    0     0
Vm2    m2    0     0

* ---------------------------------------------------------------- open-circuit noise
* Each resistor drives a node held only by a noiseless 1 Tohm, so the node
* carries the resistor's own noise voltage.
Vac    ac    0     dc 0 ac 1
XR3    ac    n1    0     rppd  w=2u   l=14u  b=0
XR4    ac    n2    0     rhigh w=0.5u l=220u b=0
Rh1    n1    0     1e12 noisy=0
Rh2    n2    0     1e12 noisy=0
Btemp  kelvin 0    v = temper + 273.15

.control
noise v(n1) Vac lin 3 100k 300k
setplot previous
let density1 = onoise_spectrum[1]
set psd1 = "$&density1"
noise v(n2) Vac lin 3 100k 300k
setplot previous
let density2 = onoise_spectrum[1]
set psd2 = "$&density2"

op
let rppd_ohm = v(bias)/i(vm1)
let rhigh_ohm = v(bias)/i(vm2)
let kt4 = 4*1.380649e-23*v(kelvin)
let ratio1 = $psd1*$psd1/(kt4*rppd_ohm)
let ratio2 = $psd2*$psd2/(kt4*rhigh_ohm)
echo "rppd_ohm = $&rppd_ohm"
echo "rppd_noise_ratio = $&ratio1"
echo "rhigh_ohm = $&rhigh_ohm"
echo "rhigh_noise_ratio = $&ratio2"
quit 0
.endc
.end
