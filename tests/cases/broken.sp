broken divider
v1 in 0 1.8
r1 in out 2k
x1 out 0 part_nowhere
.control
set num_threads=1
op
print v(out)
.endc
.end
