zuphase energy measures on resistive and capacitive loads of the supplies
.param vdd=1.2 per=5n
VDD vdd 0 {vdd}
VPC vpc 0 SIN({vdd/2} {-vdd/2} {1/per} 0 0 90)
VBP vbp 0 0.5
VBN vbn 0 0.5

* LOADS
* The 1 pF on VPC takes 0.72 pJ each rising half period and gives it back in the falling half.
RPC vpc_e clock_rc 1k
CPC clock_rc 0 100f
CRES vpc_e 0 1p
RDD vdd_e 0 100k
RBP vbp_e 0 1meg
RBN vbn_e vdd 2meg

.include energy.inc
.option num_threads=1
.tran 5p {6.25*per}
.end
