"""Layers and rules of the kit"""

# Layers as (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
PSD = (14, 0)
NWELL = (31, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
THICK_GATE_OX = (44, 0)
MIM = (36, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
METAL5_PIN = (67, 2)
METAL5_TEXT = (67, 25)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TOPMETAL1_PIN = (126, 2)
TOPMETAL1_TEXT = (126, 25)
VMIM = (129, 0)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)
TOPMETAL2_PIN = (134, 2)
TOPMETAL2_TEXT = (134, 25)

METALS = {"Metal1": (METAL1, METAL1_PIN, METAL1_TEXT),
          "Metal2": (METAL2, METAL2_PIN, METAL2_TEXT),
          "Metal3": (METAL3, METAL3_PIN, METAL3_TEXT),
          "Metal5": (METAL5, METAL5_PIN, METAL5_TEXT),
          "TopMetal1": (TOPMETAL1, TOPMETAL1_PIN, TOPMETAL1_TEXT),
          "TopMetal2": (TOPMETAL2, TOPMETAL2_PIN, TOPMETAL2_TEXT)}

# Rules in nm, from the kit's design rule manual
GRID = 5
CONT_SIZE = 160               # Cnt.a
CONT_SPACE = 180              # Cnt.b
CONT_IN_ACTIV = 70            # Cnt.c
METAL1_SPACE = 180            # M1.b
METAL1_END_OVER_CONT = 50     # M1.c1
VIA1_SIZE = 190               # V1.a
METAL_END_OVER_VIA = 50       # V1.c1 and Mx.c1
PSD_OVER_ACTIV = 30           # pSD.c1
NWELL_OVER_TIE = 240          # NW.e
THICK_OX_OVER_ACTIV = 270     # TGO.a
THICK_OX_OVER_POLY = 340      # TGO.c
MIM_SPACE = 600               # MIM.b
TOPVIA1_SIZE = 420            # TV1.a
METAL5_OVER_TOPVIA1 = 100     # TV1.c
TOPMETAL1_OVER_TOPVIA1 = 420  # TV1.d
TOPMETAL1_WIDTH = 1640        # TM1.a
TOPMETAL1_SPACE = 1640        # TM1.b
TOPVIA2_SIZE = 900            # TV2.a
TOPVIA2_SPACE = 1060          # TV2.b
TOPMETAL1_OVER_TOPVIA2 = 500  # TV2.c
TOPMETAL2_OVER_TOPVIA2 = 500  # TV2.d
TOPMETAL2_WIDTH = 2000        # TM2.a
TOPMETAL2_SPACE = 2000        # TM2.b

# Project choices, in nm
TRACK_WIDTH = 400             # Metal2 signal track
TRACK_SPACE = 300
PAD = VIA1_SIZE + 2 * METAL_END_OVER_VIA     # Metal pad around one via
RING_WIDTH = 600              # Activ and Metal1 of a guard ring
RING_CONT_PITCH = 400
NTAP_WIDTH = 1000             # NBL.a, for a tie with nBuLay
GATE_CONT_TO_ACTIV = 300      # Cnt.e asks 140
POLY_OVER_GATE_CONT = 100
