include = ["corners.limits.toml"]
[[corner]]
name = "tt"
lib = ["build/lib/tt/gusset_tt.lib"]
[[cell]]
name = "gus_bit1r1w"
fixture = """
XRP0 RBL RBL_B VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XRP1 RBL_B RBL VDD VDD sg13_lv_pmos w=0.15u l=0.13u
CCOLUMN RBL VSS 5.78f
CCOLUMN_B RBL_B VSS 5.43f
"""
[[cell]]
name = "gus_tap_row"
