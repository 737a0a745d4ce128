* one 6 ns latch transient at a 5 ps step, for the run-time budget
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.param vdd=1.2
.temp 25
.include latches.sp

vdd vdd 0 {vdd}
vgate gate_n 0 pulse(0 {vdd} 1n 20p 20p 980p 2n)
vd d 0 pulse(0 {vdd} 0.3n 20p 20p 1980p 4n)
x1 d gate_n q vdd 0 qint int1a int1b int2 int3 hiper_lat
cq q 0 2f

.control
tran 5p 6n
meas tran q_end find v(q) at=5.9n
rusage
.endc

.end
