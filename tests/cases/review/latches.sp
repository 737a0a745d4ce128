* hiper and hiper-cg latch schematics at the starting sizes
* the storage nets are ports so that a testbench can probe and drive them

.subckt hiper_lat D GATE_N Q VDD VSS qint int1a int1b int2 int3

* ring
xinp dn D VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
xinn dn D VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
xcap ckb_a GATE_N VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
xcan ckb_a GATE_N VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
xcbp ckb_b GATE_N VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
xcbn ckb_b GATE_N VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
xoutp Q qint VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
xoutn Q qint VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1

* transfer gates
xmn1 dn ckb_a qint VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
xmp1 dn GATE_N qint VDD sg13_lv_pmos w=1.20u l=0.13u ng=1
xmn2 dn ckb_b int2 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
xmp2 dn GATE_N int2 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1

* i2
xmpi2 int3 int2 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
xmni2 int3 int2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1

* i1, clocked off while transparent
xmpi1 int2 int3 i1p VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
xmp7 i1p ckb_b VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
xmni1 int2 int3 i1n VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
xmn7 i1n GATE_N VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1

* int1a and int1b
xmp3 int1a int2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
xmn3 int1a qint VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
xmp4 int1b qint VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1
xmn4 int1b int2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1

* output c-element
xmp5 qint int1a cp VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
xmp6 cp int3 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
xmn5 qint int3 cn VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
xmn6 cn int1b VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1

.ends hiper_lat

.subckt hipercg_lat D GATE_N Q VDD VSS qint int1a int1b int2 int3

* ring
xinp dn D VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
xinn dn D VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
xcap ckb_a GATE_N VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
xcan ckb_a GATE_N VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
xcbp ckb_b GATE_N VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
xcbn ckb_b GATE_N VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
xoutp Q qint VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
xoutn Q qint VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1

* transfer gates
xmn1 dn ckb_a qint VSS sg13_lv_nmos w=0.60u l=0.13u ng=1
xmp1 dn GATE_N qint VDD sg13_lv_pmos w=1.20u l=0.13u ng=1
xmn2 dn ckb_b int2 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
xmp2 dn GATE_N int2 VDD sg13_lv_pmos w=0.60u l=0.13u ng=1

* i2 with mp8 and mn8, a c-element of int2 and qint
xmpi2 i2p int2 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
xmp8 int3 qint i2p VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
xmn8 int3 qint i2n VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
xmni2 i2n int2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1

* i1 with mp7 and mn7, a c-element of int3, int1a and int1b
xmpi1 int2 int3 i1p VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
xmp7 i1p int1a VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
xmni1 int2 int3 i1n VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
xmn7 i1n int1b VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1

* int1a and int1b
xmp3 int1a int2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
xmn3 int1a qint VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
xmp4 int1b qint VDD VDD sg13_lv_pmos w=1.20u l=0.13u ng=1
xmn4 int1b int2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1

* output c-element, pull-down cut by mn10 while transparent
xmp5 qint int1a cp VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
xmp6 cp int3 VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
xmn5 qint int3 cn VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
xmn6 cn int1b cm VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
xmn10 cm GATE_N VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1

.ends hipercg_lat
