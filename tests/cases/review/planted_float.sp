* floating and driven qint of the hiper latch under the test current
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.param vdd=1.2
.temp 25
.include latches.sp

vdd vdd 0 {vdd}
vgate gate_n 0 {vdd}
vd d 0 {vdd}

* int2 and int3 flipped under qint = 1, as an int2 hit leaves them, so that no stack drives qint
xfloat d gate_n q_float vdd 0 qint_float int1a_float int1b_float int2_float int3_float hiper_lat
.ic v(qint_float)={vdd} v(int2_float)=0 v(int3_float)={vdd} v(int1a_float)=0 v(int1b_float)=0
xheld d gate_n q_held vdd 0 qint_held int1a_held int1b_held int2_held int3_held hiper_lat
.ic v(qint_held)={vdd} v(int2_held)={vdd} v(int3_held)=0 v(int1a_held)=0 v(int1b_held)=0
cq_float q_float 0 2f
cq_held q_held 0 2f

ipull_float qint_float 0 pwl(0 0 1n 0 1.01n 100n)
ipull_held qint_held 0 pwl(0 0 1n 0 1.01n 100n)

.control
set wr_singlescale
set wr_vecnames
tran 10p 101n
wrdata planted.txt v(q_float) v(qint_float) v(q_held) v(qint_held)
.endc

.end
