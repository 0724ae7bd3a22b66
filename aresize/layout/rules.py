# Rule names are those of the kit's KLayout deck (sky130A_mr.drc), or of Magic's sky130A.tech where only Magic checks
# the rule. Where we draw to a stricter value than either deck checks, the name is that of the kit's periphery rules.
# Values are in nm, and areas in nm^2.

DBU = 0.001                         # um per database unit
GRID = 5                            # x.1b

# GDS LAYERS
LAYERS = {
    "dnwell": (64, 18),
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "hvi": (75, 20),
    "hvntm": (125, 20),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PINS = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

# WELLS
NWELL_OVER_DNWELL_OUTSIDE = 400     # nwell.5a (Magic)
NWELL_OVER_DNWELL_INSIDE = 1030     # nwell.6
NWELL_WIDTH = 840                   # nwell.1
NWELL_SPACE = 1270                  # nwell.2a
NWELL_SPACE_HV = 2000               # nwell.8 (Magic, for HV n-wells; the KLayout decks check nwell.2a only)

# DIFFUSION AND TAP
GATE_WIDTH_MIN = 420                # diff/tap.2 (Magic)
DIFF_SPACE_MV = 300                 # diff/tap.15a (Magic)
NDIFF_TO_PTAP_MV = 370              # diff/tap.15b (Magic)
NTAP_TO_PTAP_MV = 760               # diff/tap.20 (Magic)
NWELL_OVER_NTAP_MV = 330            # diff/tap.19 (Magic)
NDIFF_TO_NWELL_MV = 430             # hvdifftap.18 (Magic's diff/tap.9 checks 340)
PTAP_TO_NWELL_MV = 430              # hvdifftap.20 (Magic's diff/tap.11 checks 130)
NWELL_OVER_PDIFF_MV = 330           # diff/tap.17 (Magic; sky130A.lydrc's difftap.8 checks 180)
PDIFF_TO_NTAP_MV = 270              # diff/tap.3 (Magic, MV diffusion to MV tap)

# IMPLANTS AND THICK OXIDE
IMPLANT_WIDTH = 380                 # nsdm.2, psdm.2
IMPLANT_OVER_DIFF = 125             # nsd.5a, psd.5a
HVI_OVER_DIFF = 185                 # diff/tap.22 asks 180, Magic grows HVI by 185
HVNTM_OVER_DIFF = 185               # hvntm.3
HVNTM_WIDTH = 700                   # hvntm.1
HVI_SPACE = 700                     # hvi.2a

# POLY
GATE_LENGTH_MV = 500                # poly.13 (Magic)
POLY_TO_DIFF = 75                   # poly.4 (Magic)
POLY_TO_TAP = 55                    # poly.5 (Magic)
POLY_ENDCAP = 130                   # poly.8 (Magic)
DIFF_PAST_GATE = 250                # poly.7 (Magic)

# LICON AND NPC
LICON = 170                         # licon.3
LICON_SPACE = 170                   # licon.2
LICON_IN_DIFF = 60                  # licon.5c (Magic)
LICON_IN_TAP = 120                  # licon.7 (Magic)
LICON_IN_POLY = 80                  # licon.8a (Magic)
LICON_TO_GATE = 55                  # licon.11 (Magic)
POLY_LICON_TO_DIFF = 190            # licon.14 (Magic)
POLY_LICON_TO_PSDM = 110            # licon.9
POLY_LICON_TO_PDIFF = 235           # licon.9 + psdm.5a (Magic)
NPC_OVER_POLY_LICON = 100           # licon.15
NPC_TO_DIFF_LICON = 90              # licon.4
NPC_WIDTH = 270                     # npc.1

# LOCAL INTERCONNECT
LI_SPACE = 170                      # li.3
LI_OVER_LICON = 80                  # li.5
MCON = 170                          # ct.1_a
MCON_SPACE = 190                    # ct.2

# METAL 1 AND 2
MET1_WIDTH = 140                    # m1.1
MET1_SPACE = 140                    # m1.2
MET1_AREA = 83000                   # m1.6
MET1_OVER_MCON_ONE_WAY = 60         # m1.5
VIA = 150                           # via.1a
VIA_SPACE = 170                     # via.2
MET1_OVER_VIA_ONE_WAY = 85          # via.5a
MET2_WIDTH = 140                    # m2.1
MET2_SPACE = 140                    # m2.2
MET2_AREA = 67600                   # m2.6
MET2_OVER_VIA_ONE_WAY = 85          # m2.5

# VIA2, METAL 3, VIA3 AND METAL 4
VIA2 = 200                          # via2.1a
VIA2_SPACE = 200                    # via2.2
MET2_OVER_VIA2 = 85                 # via2.4 asks 40; Magic asks 85 on two adjacent sides
MET3_OVER_VIA2 = 85                 # via2.5
MET3_WIDTH = 300                    # m3.1
MET3_SPACE = 300                    # m3.2
MET3_AREA = 240000                  # m3.6
VIA3 = 200                          # via3.1
VIA3_SPACE = 200                    # via3.2
MET3_OVER_VIA3 = 90                 # via3.5
MET4_OVER_VIA3 = 65                 # m4.3
MET4_WIDTH = 300                    # m4.1
MET4_SPACE = 300                    # m4.2
MET4_AREA = 240000                  # m4.4a

# MIM CAPACITOR
CAPM_WIDTH = 1000                   # capm.1
MET3_OVER_CAPM = 140                # capm.3
CAPM_OVER_VIA3 = 140                # capm.4
CAPM_TO_MET3 = 1340                 # capm.11 (Magic: unrelated metal3; the KLayout deck asks 500)
CAPM_TO_VIA2 = 140                  # capm.8 (Magic checks 100 past via2.4)
BOTTOM_PLATE_TO_MET3 = 1200         # capm.2b_a

# MAGIC EXTRACTION
# Magic draws p-well only this close around a diffusion or tap and closes gaps below MAGIC_PWELL_CLOSE (cifinput).
# A device in deep n-well that stands farther from its p+ tap gets a p-well of its own, which floats.
MAGIC_PWELL_HALO = 130
MAGIC_PWELL_CLOSE = 840


def snap(value):
    return (int(value) // GRID) * GRID


def nm(um):
    value = round(um * 1000)
    if value % GRID:
        raise ValueError(f"{um} um is off the {GRID} nm grid")
    return value
