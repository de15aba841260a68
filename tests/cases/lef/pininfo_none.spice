* pininfo_none: a schematic that states no pin directions
.subckt pininfo_none A Y VDD VSS
.ends pininfo_none
