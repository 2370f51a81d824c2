"""Extraction: plain (devices only) and parasitic-capacitance netlists of a cell, from Magic."""
