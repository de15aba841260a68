* gus_tap_row: guard-ring tap slice, no devices
.subckt gus_tap_row VDD VSS RWL WWL0 WWL1 WWL2 WWL3
*.PININFO VDD:B VSS:B RWL:B WWL0:B WWL1:B WWL2:B WWL3:B
.ends gus_tap_row
