.SUBCKT zu_pmaj3 A_T A_F B_T B_F C_T C_F Y_T Y_F VDD VSS VPC VBP VBN
*.PININFO A_T:I A_F:I B_T:I B_F:I C_T:I C_F:I Y_T:O Y_F:O VDD:B VSS:B VPC:B VBP:I VBN:I
*.SYMMETRY Y_T:Y_F A_T:A_F B_T:B_F C_T:C_F nt:nf xt:xf yt:yf ncast:ncasf
MP1 Y_F Y_T VPC VDD sg13_lv_pmos m=1 w=900.00n l=130.00n ng=1
MP2 Y_T Y_F VPC VDD sg13_lv_pmos m=1 w=900.00n l=130.00n ng=1
MDN1 Y_F Y_F VPC VSS sg13_lv_nmos m=1 w=2400.00n l=450.00n ng=1
MDN2 Y_T Y_T VPC VSS sg13_lv_nmos m=1 w=2400.00n l=450.00n ng=1
MP8A ncasf VBP VDD VDD sg13_lv_pmos m=1 w=900.00n l=500.00n ng=1
MP7A nsrc VPC ncasf VDD sg13_lv_pmos m=1 w=900.00n l=240.00n ng=1
MP8B ncast VBP VDD VDD sg13_lv_pmos m=1 w=900.00n l=500.00n ng=1
MP7B nsrc VPC ncast VDD sg13_lv_pmos m=1 w=900.00n l=240.00n ng=1
MPAF xt A_F nsrc VDD sg13_lv_pmos m=1 w=850.00n l=130.00n ng=1
MPBF1 yt B_F nsrc VDD sg13_lv_pmos m=1 w=850.00n l=130.00n ng=1
MPCF1 nt C_F yt VDD sg13_lv_pmos m=1 w=850.00n l=130.00n ng=1
MPCF2 nt C_F xt VDD sg13_lv_pmos m=1 w=850.00n l=130.00n ng=1
MPBF2 nt B_F xt VDD sg13_lv_pmos m=1 w=850.00n l=130.00n ng=1
MPAT xf A_T nsrc VDD sg13_lv_pmos m=1 w=850.00n l=130.00n ng=1
MPBT1 yf B_T nsrc VDD sg13_lv_pmos m=1 w=850.00n l=130.00n ng=1
MPCT1 nf C_T yf VDD sg13_lv_pmos m=1 w=850.00n l=130.00n ng=1
MPCT2 nf C_T xf VDD sg13_lv_pmos m=1 w=850.00n l=130.00n ng=1
MPBT2 nf B_T xf VDD sg13_lv_pmos m=1 w=850.00n l=130.00n ng=1
MP3 Y_T Y_F nt VDD sg13_lv_pmos m=1 w=2100.00n l=130.00n ng=1
MP4 Y_F Y_T nf VDD sg13_lv_pmos m=1 w=2100.00n l=130.00n ng=1
MC1 VDD Y_F VDD VDD sg13_lv_pmos m=1 w=1200.00n l=500.00n ng=1
MC2 VDD Y_T VDD VDD sg13_lv_pmos m=1 w=1200.00n l=500.00n ng=1
.ENDS
