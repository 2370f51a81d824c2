"""Yosys: map a small design onto benchwire's cell library."""
