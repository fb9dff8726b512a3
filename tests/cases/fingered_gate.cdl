.SUBCKT zu_fingered A_T A_F Y_T Y_F VDD VSS VPC VBP VBN
*.PININFO A_T:I A_F:I Y_T:O Y_F:O VDD:B VSS:B VPC:B VBP:I VBN:I
*.SYMMETRY Y_T:Y_F A_T:A_F nt:nf ncast:ncasf
MP1 Y_F Y_T VPC VDD sg13_lv_pmos m=1 w=1200.00n l=130.00n ng=1
MP2 Y_T Y_F VPC VDD sg13_lv_pmos m=1 w=1200.00n l=130.00n ng=1
MDN1 Y_F Y_F VPC VSS sg13_lv_nmos m=1 w=760.00n l=300.00n ng=1
MDN2 Y_T Y_T VPC VSS sg13_lv_nmos m=1 w=760.00n l=300.00n ng=1
MP8A ncasf VBP VDD VDD sg13_lv_pmos m=1 w=1800.00n l=500.00n ng=1
MP7A nsrc VPC ncasf VDD sg13_lv_pmos m=1 w=1200.00n l=240.00n ng=1
MP8B ncast VBP VDD VDD sg13_lv_pmos m=1 w=1800.00n l=500.00n ng=1
MP7B nsrc VPC ncast VDD sg13_lv_pmos m=1 w=1200.00n l=240.00n ng=1
MP5 nt A_F nsrc VDD sg13_lv_pmos m=1 w=510.00n l=130.00n ng=1
MP6 nf A_T nsrc VDD sg13_lv_pmos m=1 w=510.00n l=130.00n ng=1
MP3 Y_T Y_F nt VDD sg13_lv_pmos m=1 w=1890.00n l=130.00n ng=1
MP4 Y_F Y_T nf VDD sg13_lv_pmos m=1 w=1890.00n l=130.00n ng=1
MC1 VDD Y_F VDD VDD sg13_lv_pmos m=1 w=1200.00n l=500.00n ng=1
MC2 VDD Y_T VDD VDD sg13_lv_pmos m=1 w=1200.00n l=500.00n ng=1
.ENDS
