"""Grismo layout primitives for IHP SG13G2 3.3 V devices"""
