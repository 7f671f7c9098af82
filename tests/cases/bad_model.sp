transistor with a model that does not exist
V1 a 0 1
R1 a 0 1k
M1 a a 0 0 nosuch w=1 l=1
.control
op
print v(a)
.endc
.end
