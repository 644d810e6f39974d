* Input impedance of 100 ohm || 0.4 pF, for the return-loss unit tests.
* Z = R / (1 + j w R C); against Z0 = 100 ohm, |Gamma| = x / sqrt(4 + x^2)
* with x = w R C, so RL(1 GHz) = 18.083 dB, the least in 10 MHz to 1 GHz.
* Writes rc_100r_0p4pf_reim.txt (f Re f Im) and rc_100r_0p4pf_complex.txt
* (f Re Im): the two layouts of ngspice's wrdata. Run: ngspice -b rc_impedance.sp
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
