"""DDGA generators"""
