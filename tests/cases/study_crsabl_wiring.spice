* CRSABL_AND2 wiring for the layout targets of the extracted study
.subckt CRSABL_AND2 A A_N B B_N CLK Y Y_N VDD VSS
X0 Y SENSE_YN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
C0 FEEDBACK VSS 0.9e-15
C1 FEEDBACK Y 0.3e-15
C2 Y_N FEEDBACK 0.29e-15
C3 Y VSS 0.8e-15
C4 Y_N VSS 0.85e-15
C5 Y Y_N 0.05e-15
C6 SENSE_Y VSS 2.5e-15
C7 SENSE_YN VSS 2.56e-15
C8 SENSE_Y SENSE_YN 0.1e-15
C9 TAIL_Y VSS 1.0e-15
C10 TAIL_YN VSS 1.04e-15
.ends CRSABL_AND2
