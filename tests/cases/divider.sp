divider
v1 in 0 1.8
r1 in out 2k
r2 out 0 1k
.control
set num_threads=1
op
print v(out)
.endc
.end
