* Instance of a subcircuit that no file defines, which stops ngspice with an error

V1 in 0 1
X1 in 0 nosuchcell

.control
set num_threads=1
op
.endc
.end
