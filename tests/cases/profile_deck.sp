* run at tt, 1.8 V, 27 C
.param tstop = 20u
v1 a 0 pwl(0 0 1u {vdd})
r1 a b 1k
c1 b 0 1p
.tran 0.5n {tstop} 0 20n uic

.control
set num_threads=1
run
meas tran vb find v(b) at=10u
echo "vb = $&vb"
.endc
.end
