* one 20 ns hit transient, 5 ps step for 2 ns from the hit, for the run-time budget
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.param vdd=1.2
.temp 25
.include latches.sp

.param hit=1n
.param charge=100f
.param tau_collect=200p
.param tau_track=50p
.csparam coarse=200p

vdd vdd 0 {vdd}
vgate gate_n 0 {vdd}
vd d 0 {vdd}
x1 d gate_n q vdd 0 qint int1a int1b int2 int3 hiper_lat
.ic v(qint)={vdd} v(int2)={vdd} v(int3)=0 v(int1a)=0 v(int1b)=0
cq q 0 2f

* double exponential on int2, pulled toward VSS
ihit int2 0 exp(0 {charge/(tau_collect-tau_track)} {hit} {tau_track} {hit} {tau_collect})

* a pulse train of zero height sets a breakpoint every 5 ps for 2 ns after the hit
vwindow window 0 pulse(0 0 {hit} 5p 5p 5p 20p 100)
rwindow window 0 1k

.control
tran 5p 20n 0 $&coarse
meas tran int2_min min v(int2) from=1n to=3n
meas tran q_end find v(q) at=19.9n
rusage
.endc

.end
