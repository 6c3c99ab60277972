# ------------------------------------------------------------------------------
# __init__.py  Samos measurement package
# ------------------------------------------------------------------------------
"""Figures that the Samos benches cannot print from ngspice alone."""
