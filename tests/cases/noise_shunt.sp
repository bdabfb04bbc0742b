noiseless amplifier behind a shunt resistor, for the shunt-match factor
* the test puts .temp and .param rsh after the title; the source resistor is noiseless as
* in the noise bench, and the amplifier is an ideal VCVS
vsource emf 0 dc 0 ac 1
rsource emf rfin 50 noisy=0
rsh rfin 0 {rsh}
eamp out 0 rfin 0 10
.control
set num_threads=1
noise v(out) vsource lin 1 315meg 315meg
print inoise_spectrum
.endc
.end
