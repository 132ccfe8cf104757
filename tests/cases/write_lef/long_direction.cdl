* ----------------------------------------------------------------------------
* long_direction.cdl  PININFO with a spelled-out direction
* ----------------------------------------------------------------------------

.SUBCKT inverter_pair Y Z A B VDD VSS
*.PININFO Y:OUT Z:O A:I B:I VDD:B VSS:B
.ENDS
