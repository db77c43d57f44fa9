"""Variance split test groups"""

from dataclasses import replace

from grismo.ddga.variance import GROUPS

# The sense group also names the NMOS tail, so that XNTAIL1 to XNTAIL4 fall in two groups
OVERLAPPING = tuple(replace(group, names=group.names + ("XNTAIL",)) if group.key == "sense" else group
                    for group in GROUPS)

# The FCS pairs left out, so that XM1 to XM4 fall in no group
SHORT = tuple(group for group in GROUPS if group.key != "pairs")
