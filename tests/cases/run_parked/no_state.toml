[[spec]]
name = "bit_parked_hold"
figure = "bit_parked.hold"
min = 0.9
