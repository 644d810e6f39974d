* rc_impedance bench
*==============================================================================
* rc_impedance.sp    input impedance of 100 ohm and 0.4 pF
*==============================================================================
* RL(1 GHz) = 18.083 dB against 100 ohm, the least in 10 MHz to 1 GHz
I1 0 in dc 0 ac 1
R1 in 0 100
C1 in 0 0.4p
.control
set num_threads=1
ac dec 10 10meg 1g
let z = v(in)
wrdata rc_100r_0p4pf_reim.txt real(z) imag(z)
wrdata rc_100r_0p4pf_complex.txt z
.endc
.end
