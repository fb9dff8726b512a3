* zu_xor, extracted by Magic
.subckt zu_xor A_T A_F B_T B_F Y_T Y_F VDD VSS VPC
X0 Y_T Y_F nt VSS sg13_lv_nmos ad=0.1458p pd=1.62u as=0.1p ps=1.4u w=0.54u l=0.18u pre_layout=0
X1 nf Y_T Y_F VSS sg13_lv_nmos ad=0.1p pd=1.4u as=0.1458p ps=1.62u w=0.54u l=0.18u pre_layout=0
X2 nt A_F nbf VSS sg13_lv_nmos ad=81f pd=1.14u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X3 nf A_T nbf VSS sg13_lv_nmos ad=81f pd=1.14u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X4 nf A_F nbt VSS sg13_lv_nmos ad=81f pd=1.14u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X5 nt A_T nbt VSS sg13_lv_nmos ad=81f pd=1.14u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X6 nbf B_F nsrc VSS sg13_lv_nmos ad=57f pd=0.68u as=81f ps=1.14u w=0.3u l=0.13u pre_layout=0
X7 nbt B_T nsrc VSS sg13_lv_nmos ad=57f pd=0.68u as=81f ps=1.14u w=0.3u l=0.13u pre_layout=0
X8 nsrc VPC VSS VSS sg13_lv_nmos ad=81f pd=1.14u as=81f ps=1.14u w=0.3u l=0.2u pre_layout=0
Cw0 A_T VPC 0.2f
Cw1 A_F VPC 0.2f
Cw2 A_T Y_T 0.04f
Cw3 A_F Y_T 0.04f
Cw4 A_T Y_F 0.04f
Cw5 A_F Y_F 0.04f
Cw6 A_T nt 0.09f
Cw7 A_T nf 0.09f
Cw8 A_F nt 0.07f
Cw9 A_F nf 0.07f
Cw10 A_T A_F 0.12f
Cw11 VPC Y_F 0.3f
Cw12 VPC Y_T 0.3f
Cw13 Y_F Y_T 0.5f
Cw14 B_F nsrc 0.11f
Cw15 B_T nsrc 0.11f
Cw16 nbf nsrc 0.05f
Cw17 nbt nsrc 0.05f
.ends zu_xor
