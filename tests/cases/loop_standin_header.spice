* Stand-in header: the supply that the bench's deck reads
.param vdd=1.8
