* An instance of a subcircuit that no file defines
v1 a 0 1
x1 a 0 nosuchsubcircuit
.control
rusage everything
op
rusage everything
op
rusage everything
.endc
.end
