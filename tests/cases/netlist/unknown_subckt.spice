* instance of a cell that is not in the file
.subckt top A Y VDD VSS
x1 A Y VDD VSS nand2
.ends top
