* A made-up extracted cell with two input pairs, for the input capacitance reader
.subckt zu_pcase A_T A_F B_T B_F Y_T Y_F VDD VSS VPC VBP VBN
X0 nt A_F nsrc VDD sg13_lv_pmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.5u l=0.2u
X1 nf A_T nsrc VDD sg13_lv_pmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.5u l=0.2u
X2 nt B_F nsrc VDD sg13_lv_pmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=1u l=0.2u
X3 nf B_T nsrc VDD sg13_lv_pmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=1u l=0.2u
X4 Y_T Y_F nt VDD sg13_lv_pmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=1u l=0.13u
C0 A_T VSS 1e-15
C1 A_T A_F 0.5e-15
C2 A_F Y_T 2e-15
C3 B_T VDD 0.25f
C4 B_F VDD 0.25f
.ends
