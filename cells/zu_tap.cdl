.SUBCKT zu_tap VDD VSS VPC VBP VBN
*.PININFO VDD:B VSS:B VPC:B VBP:I VBN:I
.ENDS
