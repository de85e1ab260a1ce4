"""Blocks built from the Lewtile primitives"""
