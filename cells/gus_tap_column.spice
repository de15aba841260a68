* gus_tap_column: guard-ring tap slice, no devices
.subckt gus_tap_column VSS
*.PININFO VSS:B
.ends gus_tap_column
