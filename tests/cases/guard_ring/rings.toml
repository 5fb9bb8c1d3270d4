# ------------------------------------------------------------------
# rings.toml   rings of the primitive demo cells, for the check's tests
# ------------------------------------------------------------------

[[ring]]
cell  = "demo_ptap_ring"
name  = "mirror_n"
kind  = "ptap"
net   = "VSS"
gates = 6

[[ring]]
cell  = "demo_nwell_ring"
name  = "mirror_p"
kind  = "ntap"
net   = "VDD"
gates = 6
