* One resistor across a 1 V source
v1 a 0 1
r1 a 0 1k
.control
op
print i(v1)
.endc
.end
