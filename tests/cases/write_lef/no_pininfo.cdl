* ----------------------------------------------------------------------------
* no_pininfo.cdl  schematic without a PININFO line
* ----------------------------------------------------------------------------

.SUBCKT inverter_pair Y Z A B VDD VSS
.ENDS
