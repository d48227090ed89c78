* aglay_tap: ntap on VDD and ptap on VSS, no devices
.SUBCKT aglay_tap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
