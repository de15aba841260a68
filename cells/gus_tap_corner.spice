* gus_tap_corner: guard-ring tap slice, no devices
.subckt gus_tap_corner VSS
*.PININFO VSS:B
.ends gus_tap_corner
