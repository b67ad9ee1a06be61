* LSUP_X1 level shifter, 1.2 V input to 3.3 V output
* Sized by the schematic study (python -m efras.ls_study): the narrowest pull-downs that switch within 5 ns at every
* process corner, at -40 C, 125 C and 150 C, with VDD 0.97 V (10% below its lowest) and VDDH 3.6 V.

.SUBCKT LSUP_X1 A X VDD VDDH VSS
*.PININFO A:I X:O VDD:B VDDH:B VSS:B
* thin-oxide input inverter on VDD: A_N = !A
MN0 A_N A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
MP0 A_N A VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1
* thick-oxide pull-downs: A pulls Q_N low, A_N pulls Q low
MN1 Q_N A VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
MN2 Q A_N VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1 m=1
* cross-coupled thick-oxide PMOS latch on VDDH, long so the pull-downs overpower it
MP1 Q_N Q VDDH VDDH sg13_hv_pmos w=0.30u l=1.00u ng=1 m=1
MP2 Q Q_N VDDH VDDH sg13_hv_pmos w=0.30u l=1.00u ng=1 m=1
* thick-oxide keepers: while one latch node is high, the other follows the input of its own polarity
* With VDD off, A and A_N are both low, so the low node is held near 0 V instead of floating to mid-rail.
MN4 Q_N Q A_N VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
MN5 Q Q_N A VSS sg13_hv_nmos w=0.30u l=0.45u ng=1 m=1
* thick-oxide output inverter on VDDH: X = !Q_N
MN3 X Q_N VSS VSS sg13_hv_nmos w=0.50u l=0.45u ng=1 m=1
MP3 X Q_N VDDH VDDH sg13_hv_pmos w=1.00u l=0.45u ng=1 m=1
.ENDS
