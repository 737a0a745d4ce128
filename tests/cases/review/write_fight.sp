* write of both values while transparent, hiper and hiper-cg
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include latches.sp

.param vdd=1.2
.param edge=1n

vdd vdd 0 {vdd}
vgate gate_n 0 0
vclose gate_close 0 pwl(0 0 {edge+1n} 0 {edge+1n+20p} {vdd})
vrise d_rise 0 pwl(0 0 {edge} 0 {edge+20p} {vdd})
vfall d_fall 0 pwl(0 {vdd} {edge} {vdd} {edge+20p} 0)

* h hiper, c hiper-cg, r or f the edge of D
xhr d_rise gate_n q_hr vdd 0 qint_hr int1a_hr int1b_hr int2_hr int3_hr hiper_lat
xhf d_fall gate_n q_hf vdd 0 qint_hf int1a_hf int1b_hf int2_hf int3_hf hiper_lat
xcr d_rise gate_n q_cr vdd 0 qint_cr int1a_cr int1b_cr int2_cr int3_cr hipercg_lat
xcf d_fall gate_n q_cf vdd 0 qint_cf int1a_cf int1b_cf int2_cf int3_cf hipercg_lat
* the same four, latching again 1 ns after D
xhrl d_rise gate_close q_hrl vdd 0 qint_hrl int1a_hrl int1b_hrl int2_hrl int3_hrl hiper_lat
xhfl d_fall gate_close q_hfl vdd 0 qint_hfl int1a_hfl int1b_hfl int2_hfl int3_hfl hiper_lat
xcrl d_rise gate_close q_crl vdd 0 qint_crl int1a_crl int1b_crl int2_crl int3_crl hipercg_lat
xcfl d_fall gate_close q_cfl vdd 0 qint_cfl int1a_cfl int1b_cfl int2_cfl int3_cfl hipercg_lat

cq_hr q_hr 0 2f
cq_hf q_hf 0 2f
cq_cr q_cr 0 2f
cq_cf q_cf 0 2f
cq_hrl q_hrl 0 2f
cq_hfl q_hfl 0 2f
cq_crl q_crl 0 2f
cq_cfl q_cfl 0 2f

.control
set wr_singlescale
set wr_vecnames
foreach supply 1.08 1.2 1.32
  foreach celsius -40 25 125
    alterparam vdd = $supply
    reset
    option temp = $celsius
    tran 2p 6n
    wrdata fight_{$supply}_{$celsius}.txt d_rise d_fall q_hr qint_hr int2_hr int3_hr int1a_hr int1b_hr q_hf qint_hf int2_hf int3_hf int1a_hf int1b_hf q_cr qint_cr int2_cr int3_cr int1a_cr int1b_cr q_cf qint_cf int2_cf int3_cf int1a_cf int1b_cf q_hrl qint_hrl int2_hrl q_hfl qint_hfl int2_hfl q_crl qint_crl int2_crl q_cfl qint_cfl int2_cfl
  end
end
.endc

.end
