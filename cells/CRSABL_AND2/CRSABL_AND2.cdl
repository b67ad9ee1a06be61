* CRSABL_AND2 charge-recycling sense-amplifier-based AND2 and NAND2, domino outputs

.SUBCKT CRSABL_AND2 A A_N B B_N CLK Y Y_N VDD VSS
*.PININFO A:I A_N:I B:I B_N:I CLK:I Y:O Y_N:O VDD:B VSS:B
* equalise the sense nodes while CLK is low
MP0 SENSE_Y CLK SENSE_YN VDD sg13_lv_pmos w=0.60u l=0.13u ng=1 m=1
* cross-coupled sense amplifier
MP2 SENSE_Y SENSE_YN VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MP3 SENSE_YN SENSE_Y VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MN0 SENSE_Y SENSE_YN TAIL_Y VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN1 SENSE_YN SENSE_Y TAIL_YN VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
* M1, turned on by the feedback network once an output is high
MN2 TAIL_Y FEEDBACK TAIL_YN VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
* differential pull-down network: TAIL_Y reaches Z only when A & B
MN3 TAIL_Y A W VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN4 TAIL_YN A_N W VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN5 W B Z VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MN6 TAIL_YN B_N Z VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
* clocked foot, wider than the minimum to hold the delay ratio after extraction
MN7 Z CLK VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
* full-swing restorers, pulled up from the other sense node so no current flows from VDD in precharge
MP4 Y SENSE_Y SENSE_YN VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MN8 Y SENSE_Y VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP5 Y_N SENSE_YN SENSE_Y VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MN9 Y_N SENSE_YN VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
* feedback network: each PMOS passes one output to M1's gate while the other output is low
MP6 FEEDBACK Y_N Y VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
MP7 FEEDBACK Y Y_N VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
.ENDS
