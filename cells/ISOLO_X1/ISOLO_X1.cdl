* ISOLO_X1 isolation cell, output clamped low while ISO is high

.SUBCKT ISOLO_X1 A ISO X VDD VSS
*.PININFO A:I ISO:I X:O VDD:B VSS:B
* first NOR: AN = !(A | ISO)
MN0 AN A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MN1 AN ISO VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP0 n1 A VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
MP1 AN ISO n1 VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
* output NOR: X = !(AN | ISO)
MN2 X ISO VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN3 X AN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP2 n2 ISO VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP3 X AN n2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
