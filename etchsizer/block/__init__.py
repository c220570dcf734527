"""Blocks placed and routed with OpenROAD-flow-scripts on our own platform, then signed off (issue 6)."""
