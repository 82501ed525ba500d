Deck that ngspice must refuse
.include no_such_file.sp
r1 a 0 1k
v1 a 0 1
.control
op
.endc
.end
