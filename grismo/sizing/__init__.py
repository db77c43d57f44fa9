"""Sizing of the DDGA from the kit's device tables"""
