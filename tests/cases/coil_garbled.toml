# =============================================================================
# coil_garbled.toml
# Broken coil geometry that the generator must reject
# =============================================================================

[coil]
turns     = 3
outer_um  = 280.0
width_um  = "nine
spacing_um = 2.6
[stack
