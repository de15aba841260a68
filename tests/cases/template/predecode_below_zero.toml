[predecode_tracks]
value = "Metal4"
unit = "layer"
tracks = { RSEL0 = -0.005, RSEL1 = 1.24, RSEL2 = 2.08, RSEL3 = 2.92, WSEL0 = 3.76, WSEL1 = 4.60, WSEL2 = 5.44, WSEL3 = 6.28, WSEL_B0 = 7.12, WSEL_B1 = 7.96, WSEL_B2 = 8.80, WSEL_B3 = 9.64, WCOL0 = 10.48, WCOL1 = 11.32, WCOL2 = 12.16, WCOL3 = 13.00, WCOL_B0 = 13.84, WCOL_B1 = 14.68, WCOL_B2 = 15.52, WCOL_B3 = 16.36, WE = 17.20, WE_B = 18.04 }
reason = "A reason for the test case."
