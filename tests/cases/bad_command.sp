control block with a command that does not exist
V1 a 0 1
R1 a 0 1k
.control
op
nosuchcommand
print v(a)
.endc
.end
