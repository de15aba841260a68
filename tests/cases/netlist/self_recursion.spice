* a cell that contains itself
.subckt loop A VSS
x1 A VSS loop
.ends loop
