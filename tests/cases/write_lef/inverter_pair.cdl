* ----------------------------------------------------------------------------
* inverter_pair.cdl  pin list of the inverter pair test recipe
* ----------------------------------------------------------------------------

.SUBCKT inverter_pair Y Z A B VDD VSS
*.PININFO Y:O Z:O A:I B:I VDD:B VSS:B
.ENDS
