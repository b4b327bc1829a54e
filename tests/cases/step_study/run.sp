* latch bench, shortened
.param vcm={vdd-0.34}
.control
tran 10p 3.9n
.endc
.param vdd=1.35
.end
