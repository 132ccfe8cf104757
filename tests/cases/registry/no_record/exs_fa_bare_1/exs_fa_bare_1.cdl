* ----------------------------------------------------------------------------
* exs_fa_bare_1.cdl  cell folder without a registry record
* ----------------------------------------------------------------------------

.SUBCKT exs_fa_bare_1 CO S A B CI VDD VSS
*.PININFO CO:O S:O A:I B:I CI:I VDD:B VSS:B
.ENDS
