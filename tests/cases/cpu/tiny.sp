* delmix reference deck for the tests
v1 a 0 sin(0 1 1meg)
r1 a b 1k
c1 b 0 1n
.control
set num_threads=1
tran 1n 10u 0 1n
rusage accept rejected totiter time
.endc
.end
