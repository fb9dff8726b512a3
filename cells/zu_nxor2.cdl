.SUBCKT zu_nxor2 A_T A_F B_T B_F Y_T Y_F VDD VSS VPC VBP VBN
*.PININFO A_T:I A_F:I B_T:I B_F:I Y_T:O Y_F:O VDD:B VSS:B VPC:B VBP:I VBN:I
*.SYMMETRY Y_T:Y_F B_T:B_F nto:nfo nti:nfi nbt1:nbf1 nbt2:nbf2 ncast:ncasf
*.BALANCE A_T:A_F Y_T Y_F VPC
MN1 Y_F Y_T VPC VSS sg13_lv_nmos m=1 w=750.00n l=210.00n ng=1
MN2 Y_T Y_F VPC VSS sg13_lv_nmos m=1 w=750.00n l=210.00n ng=1
MDP1 Y_F Y_F VPC VDD sg13_lv_pmos m=1 w=3920.00n l=130.00n ng=1
MDP2 Y_T Y_T VPC VDD sg13_lv_pmos m=1 w=3920.00n l=130.00n ng=1
MN8A ncasf VBN VSS VSS sg13_lv_nmos m=1 w=750.00n l=500.00n ng=1
MN7A nsrc VPC ncasf VSS sg13_lv_nmos m=1 w=750.00n l=200.00n ng=1
MN8B ncast VBN VSS VSS sg13_lv_nmos m=1 w=750.00n l=500.00n ng=1
MN7B nsrc VPC ncast VSS sg13_lv_nmos m=1 w=750.00n l=200.00n ng=1
MNBF1 nbf1 B_F nsrc VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MNAF1 nti A_F nbf1 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN4A Y_T Y_F nti VSS sg13_lv_nmos m=1 w=1350.00n l=180.00n ng=1
MNBF2 nbf2 B_F nsrc VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MNAT1 nfo A_T nbf2 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN3A Y_F Y_T nfo VSS sg13_lv_nmos m=1 w=1350.00n l=180.00n ng=1
MNBT1 nbt1 B_T nsrc VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MNAF2 nfi A_F nbt1 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN3B Y_F Y_T nfi VSS sg13_lv_nmos m=1 w=1350.00n l=180.00n ng=1
MNBT2 nbt2 B_T nsrc VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MNAT2 nto A_T nbt2 VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN4B Y_T Y_F nto VSS sg13_lv_nmos m=1 w=1350.00n l=180.00n ng=1
MC1 VSS Y_F VSS VSS sg13_lv_nmos m=1 w=1200.00n l=500.00n ng=1
MC2 VSS Y_T VSS VSS sg13_lv_nmos m=1 w=1200.00n l=500.00n ng=1
.ENDS
