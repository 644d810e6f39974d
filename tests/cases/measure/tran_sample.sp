* A short transient in ngspice's wrdata layouts, for the reader's unit tests:
* a 0-1 V pulse train into 1 kohm and 0.1 pF (tau = 100 ps).
* Writes tran_two_vectors.txt (t v(a) t v(b)) and tran_names.txt (the same
* with the `wr_vecnames` header). Run: ngspice -b tran_sample.sp
V1 a 0 pulse(0 1 0 50p 50p 200p 500p)
R1 a b 1k
C1 b 0 0.1p
.control
set num_threads=1
tran 5p 1n
wrdata tran_two_vectors.txt v(a) v(b)
set wr_vecnames
wrdata tran_names.txt v(a) v(b)
.endc
.end
