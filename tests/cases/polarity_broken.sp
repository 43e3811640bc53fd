* polarity bench that ngspice cannot read
.param s1=1 s2=1 s3=1 s4=1 s5=1 s6=1
x1 a 0 no_such_cell
.control
op
quit
.endc
.end
