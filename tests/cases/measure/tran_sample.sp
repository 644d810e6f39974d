* tran_sample bench
*==============================================================================
* tran_sample.sp    pulse train into 1 kohm and 0.1 pF
*==============================================================================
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
