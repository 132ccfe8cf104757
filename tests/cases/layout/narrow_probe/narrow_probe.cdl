* ----------------------------------------------------------------------------
* narrow_probe.cdl  two inverters of 0.15 um devices
* ----------------------------------------------------------------------------

.SUBCKT narrow_probe A Y B Z VDD VSS
*.PININFO A:I Y:O B:I Z:O VDD:B VSS:B

* lower row, two fingers
MN1 Y A VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MN2 Y A VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MP1 Y A VDD VDD sg13_lv_pmos m=1 w=150.00n l=130.00n ng=1
MP2 Y A VDD VDD sg13_lv_pmos m=1 w=150.00n l=130.00n ng=1

* upper row
MN3 Z B VSS VSS sg13_lv_nmos m=1 w=150.00n l=130.00n ng=1
MP3 Z B VDD VDD sg13_lv_pmos m=1 w=150.00n l=130.00n ng=1

.ENDS
