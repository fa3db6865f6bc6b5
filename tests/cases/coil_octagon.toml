# =============================================================================
# coil_octagon.toml
# Geometry of the center-tapped three-turn octagon coil
# =============================================================================
#
# Layer figures are the kit's typical values from the SG13G2 Process
# Specification (Rev. 1.2): thicknesses from section 2.16 (Layer Thickness
# Values), sheet resistances and their temperature coefficients from section
# 2.13 (Resistances, Line Width Deltas, Temperature Coefficients), and the
# permittivities and substrate layers from Figures 1.1.1 and 1.1.2 in
# section 1.1 (Main Processing Sequence and Cross-Section Schematic).

[coil]
turns           = 3
outer_um        = 280.0      # outer edge to outer edge across flats
width_um        = 9.0
spacing_um      = 2.6
winding_layer   = "TopMetal2"
underpass_layer = "TopMetal1"
frequency_ghz   = 2.44
temperature_c   = 27.0
q_cap           = 10.0

# =============================================================================
# Back-end stack under the coil
# =============================================================================

# No metal or active area is drawn under the coil, so the thin metal layers
# count as oxide. ILD0 is given as the 620 nm homogeneous equivalent of its
# oxide and nitride (remark to Figure 1.1.2).
[stack]
field_oxide_um   = 0.40      # TSTI, shallow trench under the coil
dielectric_um    = [
    0.62,                    # TILD0, effective
    0.42,                    # TMET1
    0.54,                    # TILD1
    0.49,                    # TMET2
    0.54,                    # TILD2
    0.49,                    # TMET3
    0.54,                    # TILD3
    0.49,                    # TMET4
    0.54,                    # TILD4
    0.49,                    # TMET5
    0.85,                    # TILDTM1, TopMetal1 to Metal5
]
underpass_gap_um = 2.80      # TILTM2, TopMetal2 to TopMetal1
oxide_er         = 4.1       # Figure 1.1.1

[metal.TopMetal2]
thickness_um = 3.0           # TTM2
sheet_mohm   = 11.0          # RSTM2
tc1_ppm      = 3800          # TC1RSTM2

[metal.TopMetal1]
thickness_um = 2.0           # TTM1
sheet_mohm   = 18.0          # RSTM1
tc1_ppm      = 3700          # TC1RSTM1

# The 3.75 um epitaxial layer (20 ohm cm) of Figure 1.1.2 is left out, since
# it is under 1% of the substrate depth.
[substrate]
resistivity_ohm_cm = 50.0    # RSBLK, section 2.13
er                 = 11.9    # Figure 1.1.2
thickness_um       = 750.0   # Si bulk, Figure 1.1.2
