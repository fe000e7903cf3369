vco bench placeholder
.include spice/vco_core.sp
v1 a 0 {vdd}
r1 a 0 1k
.control
set num_threads=1
op
print v(a)
.endc
.end
