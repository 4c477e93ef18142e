"""Datasheets, their plot and the reports."""
