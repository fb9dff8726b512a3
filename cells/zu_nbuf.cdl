.SUBCKT zu_nbuf A_T A_F Y_T Y_F VDD VSS VPC VBP VBN
*.PININFO A_T:I A_F:I Y_T:O Y_F:O VDD:B VSS:B VPC:B VBP:I VBN:I
*.SYMMETRY Y_T:Y_F A_T:A_F nt:nf ncast:ncasf
MN1 Y_F Y_T VPC VSS sg13_lv_nmos m=1 w=450.00n l=210.00n ng=1
MN2 Y_T Y_F VPC VSS sg13_lv_nmos m=1 w=450.00n l=210.00n ng=1
MDP1 Y_F Y_F VPC VDD sg13_lv_pmos m=1 w=1350.00n l=130.00n ng=1
MDP2 Y_T Y_T VPC VDD sg13_lv_pmos m=1 w=1350.00n l=130.00n ng=1
MN8A ncasf VBN VSS VSS sg13_lv_nmos m=1 w=450.00n l=500.00n ng=1
MN7A nsrc VPC ncasf VSS sg13_lv_nmos m=1 w=450.00n l=200.00n ng=1
MN8B ncast VBN VSS VSS sg13_lv_nmos m=1 w=450.00n l=500.00n ng=1
MN7B nsrc VPC ncast VSS sg13_lv_nmos m=1 w=450.00n l=200.00n ng=1
MN5 nf A_T nsrc VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN6 nt A_F nsrc VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN3 Y_F Y_T nf VSS sg13_lv_nmos m=1 w=800.00n l=180.00n ng=1
MN4 Y_T Y_F nt VSS sg13_lv_nmos m=1 w=800.00n l=180.00n ng=1
MC1 VSS Y_F VSS VSS sg13_lv_nmos m=1 w=1200.00n l=500.00n ng=1
MC2 VSS Y_T VSS VSS sg13_lv_nmos m=1 w=1200.00n l=500.00n ng=1
.ENDS
