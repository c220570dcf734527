"""etchsizer: a sky130A standard-cell library generator and sizer for data-driven dynamic gates."""
__version__ = "0.1.0"
