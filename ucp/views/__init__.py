"""Characterisation, the Liberty reader and the Verilog writer."""
