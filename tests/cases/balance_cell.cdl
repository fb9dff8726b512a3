.SUBCKT zu_xor A_T A_F B_T B_F Y_T Y_F VDD VSS VPC
*.PININFO A_T:I A_F:I B_T:I B_F:I Y_T:O Y_F:O VDD:B VSS:B VPC:B
*.SYMMETRY Y_T:Y_F B_T:B_F nt:nf nbt:nbf
*.BALANCE A_T:A_F Y_T Y_F VPC
MN3 Y_F Y_T nf VSS sg13_lv_nmos m=1 w=540.00n l=180.00n ng=1
MN4 Y_T Y_F nt VSS sg13_lv_nmos m=1 w=540.00n l=180.00n ng=1
MNAF1 nt A_F nbf VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MNAT1 nf A_T nbf VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MNAF2 nf A_F nbt VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MNAT2 nt A_T nbt VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MNBF nbf B_F nsrc VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MNBT nbt B_T nsrc VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN7 nsrc VPC VSS VSS sg13_lv_nmos m=1 w=300.00n l=200.00n ng=1
.ENDS
