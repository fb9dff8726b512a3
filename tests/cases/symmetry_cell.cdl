.SUBCKT zu_x A_T A_F Y_T Y_F VDD VSS VPC
*.PININFO A_T:I A_F:I Y_T:O Y_F:O VDD:B VSS:B VPC:B
*.SYMMETRY Y_T:Y_F A_T:A_F nt:nf
MP3 Y_T Y_F nt VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP4 Y_F Y_T nf VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP5 nt A_F nsrc VDD sg13_lv_pmos m=1 w=340.00n l=130.00n ng=1
MP6 nf A_T nsrc VDD sg13_lv_pmos m=1 w=340.00n l=130.00n ng=1
MP7 nsrc VPC VDD VDD sg13_lv_pmos m=1 w=340.00n l=240.00n ng=1
MC1 VSS Y_F VSS VSS sg13_lv_nmos m=1 w=1.00u l=500.00n ng=1
MC2 VSS Y_T VSS VSS sg13_lv_nmos m=1 w=1.00u l=500.00n ng=1
.ENDS
