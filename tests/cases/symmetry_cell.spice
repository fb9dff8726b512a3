* zu_x, extracted by Magic
.subckt zu_x A_T A_F Y_T Y_F VDD VSS VPC
X0 Y_T Y_F nt VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.3p ps=2.6u w=1u l=0.13u pre_layout=0
X1 nf Y_T Y_F VDD sg13_lv_pmos ad=0.3p pd=2.6u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X2 nt A_F nsrc VDD sg13_lv_pmos ad=0.1156p pd=1.36u as=64.6f ps=0.72u w=0.34u l=0.13u pre_layout=0
X3 nf A_T nsrc VDD sg13_lv_pmos ad=0.1156p pd=1.36u as=64.6f ps=0.72u w=0.34u l=0.13u pre_layout=0
X4 nsrc VPC VDD VDD sg13_lv_pmos ad=64.6f pd=0.72u as=0.1156p ps=1.36u w=0.34u l=0.24u pre_layout=0
X5 VSS Y_F VSS VSS sg13_lv_nmos ad=0.2p pd=2u as=0.1p ps=1.2u w=1u l=0.5u pre_layout=0
X6 VSS Y_T VSS VSS sg13_lv_nmos ad=0.1p pd=1.2u as=0.2p ps=2u w=1u l=0.5u pre_layout=0
Cw0 A_F VPC 9.387e-17
Cw1 A_T VPC 9.387e-17
Cw2 A_F nt 9.375e-17
Cw3 A_T nf 9.375e-17
Cw4 VDD VPC 1.1738e-16
Cw5 VPC Y_F 0.3f
Cw6 VPC Y_T 0.3f
Cw7 Y_F Y_T 5.0031e-16
Cw8 Y_F nsrc 2.4121e-16
Cw9 Y_T nsrc 2.4121e-16
.ends zu_x
