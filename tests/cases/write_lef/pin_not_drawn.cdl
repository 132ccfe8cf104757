* ----------------------------------------------------------------------------
* pin_not_drawn.cdl  PININFO with a pin the layout lacks
* ----------------------------------------------------------------------------

.SUBCKT inverter_pair Y Z A B C VDD VSS
*.PININFO Y:O Z:O A:I B:I C:I VDD:B VSS:B
.ENDS
