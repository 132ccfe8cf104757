* ----------------------------------------------------------------------------
* port_not_listed.cdl  PININFO without the drawn pin Z
* ----------------------------------------------------------------------------

.SUBCKT inverter_pair Y A B VDD VSS
*.PININFO Y:O A:I B:I VDD:B VSS:B
.ENDS
