# ------------------------------------------------------------------
# clkg_edge.toml   clkg edge bench of the phase sampler
# ------------------------------------------------------------------

include = "signoff/phase_sampler.limits.toml"
name    = "clkg_edge"

[library]
cells     = ["phase_sampler"]
layout    = "build/gds/{cell}.gds"
schematic = "build/netlist/{cell}.spice"

[[cell]]
name  = "phase_sampler"
ports = "CLK INP INN Q QB VDD VSS"

[[bench]]
name = "clkg_edge"
deck = "tests/cases/clkg_edge/clkg_edge.sp"
