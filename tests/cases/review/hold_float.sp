* hold race of the hiper latch, D rising delta after GATE_N
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.param vdd=1.2
.temp 25
.include latches.sp

.param edge=1n
.param delta=0
.param pull=0
.csparam edge={edge}
.csparam first=-150p
.csparam spacing=5p
.csparam count=61
.csparam stop={edge+5.02n}

vdd vdd 0 {vdd}
vgate gate_n 0 pwl(0 0 {edge} 0 {edge+20p} {vdd})
vd d 0 pwl(0 0 {edge+delta} 0 {edge+delta+20p} {vdd})
x1 d gate_n q vdd 0 qint int1a int1b int2 int3 hiper_lat
cq q 0 2f

* test current on qint from 5 ns after the edge, positive pulls down
ipull qint 0 pwl(0 0 {edge+5n} 0 {edge+5.01n} {pull})

.control
set wr_singlescale
set wr_vecnames
let sample = edge + 5n
let step = 0
while step < count
  let delta = first + step * spacing
  alterparam delta = $&delta
  reset

  * a longer run keeps the same 2 ps step, so that it repeats the race exactly
  tran 2p $&stop
  meas tran q_s find v(q) at=$&sample
  meas tran qint_s find v(qint) at=$&sample
  meas tran int1a_s find v(int1a) at=$&sample
  meas tran int1b_s find v(int1b) at=$&sample
  meas tran int2_s find v(int2) at=$&sample
  meas tran int3_s find v(int3) at=$&sample
  echo "sampled $&delta $&q_s $&qint_s $&int1a_s $&int1b_s $&int2_s $&int3_s"
  if stop > sample + 1n
    wrdata pulled.txt v(q) v(qint)
  end
  let step = step + 1
end
.endc

.end
