* Divider of 1 V by 1 kOhm over 3 kOhm, 0.75 V out

V1 in 0 1
R1 in out 1k
R2 out 0 3k

.control
set num_threads=1
op
echo out_v = $&v(out)
wrdata divider.txt v(out)
.endc
.end
