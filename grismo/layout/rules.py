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

METALS = {"Metal1": (METAL1, METAL1_PIN, METAL1_TEXT),
          "Metal2": (METAL2, METAL2_PIN, METAL2_TEXT),
          "Metal3": (METAL3, METAL3_PIN, METAL3_TEXT)}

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

# Project choices, in nm
TRACK_WIDTH = 400             # Metal2 signal track
TRACK_SPACE = 300
PAD = VIA1_SIZE + 2 * METAL_END_OVER_VIA     # Metal pad around one via
RING_WIDTH = 600              # Activ and Metal1 of a guard ring
RING_CONT_PITCH = 400
NTAP_WIDTH = 1000             # NBL.a, for a tie with nBuLay
GATE_CONT_TO_ACTIV = 300      # Cnt.e asks 140
POLY_OVER_GATE_CONT = 100
