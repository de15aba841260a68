* a width of 61 grid steps cannot hold a centred contact
.subckt odd_width A Y VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.305u l=0.13u
.ends odd_width
