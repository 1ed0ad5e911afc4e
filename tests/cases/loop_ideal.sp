* Ideal single-pole loop for the Tian probe test
* ==============================================================================
* loop_ideal.sp    Known loop for the phase-margin measurement
* ==============================================================================
* The loop gain is 1000/(1 + s/(2 pi 1 kHz)) x Zi/(Zi + 100), Zi = 10 kOhm || 1 nF.

e1   n1  0  y  0  -1000
r1   n1  n2 1k
c1   n2  0  159.1549n
e2   n3  0  n2 0  1
ro   n3  x  100
vi   x   y  dc 0 ac 1
ii   0   x  dc 0 ac 0
ri   y   0  10k
ci   y   0  1n

.control
set wr_singlescale
ac dec 20 10 100meg
alter ii acmag=1
alter vi acmag=0
ac dec 20 10 100meg
wrdata loop_ideal.dat ac1.v(x) ac1.i(vi) ac2.v(x) ac2.i(vi)
.endc
.end
