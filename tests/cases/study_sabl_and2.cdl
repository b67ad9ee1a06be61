* SABL_AND2 at earlier sizes, a fixed input for the sizing-sweep tests

.SUBCKT SABL_AND2 A A_N B B_N CLK Y Y_N VDD VSS
*.PININFO A:I A_N:I B:I B_N:I CLK:I Y:O Y_N:O VDD:B VSS:B
* precharge to VDD while CLK is low
MP0 SENSE_Y CLK VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MP1 SENSE_YN CLK VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
* cross-coupled sense amplifier
MP2 SENSE_Y SENSE_YN VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MP3 SENSE_YN SENSE_Y VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MN0 SENSE_Y SENSE_YN TAIL_Y VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MN1 SENSE_YN SENSE_Y TAIL_YN VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
* M1, always on; its length keeps charge sharing from deciding the latch
MN2 TAIL_Y VDD TAIL_YN VSS sg13_lv_nmos w=0.30u l=0.60u ng=1 m=1
* differential pull-down network: TAIL_Y reaches Z only when A & B
MN3 TAIL_Y A W VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MN4 TAIL_YN A_N W VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MN5 W B Z VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MN6 TAIL_YN B_N Z VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
* clocked foot
MN7 Z CLK VSS VSS sg13_lv_nmos w=0.84u l=0.13u ng=1 m=1
* static output inverters
MN8 Y SENSE_Y VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP4 Y SENSE_Y VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
MN9 Y_N SENSE_YN VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
MP5 Y_N SENSE_YN VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
.ENDS
