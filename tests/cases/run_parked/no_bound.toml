[[spec]]
name = "bit_parked_hold_d0"
figure = "bit_parked.hold_d0"
unit = "V"
