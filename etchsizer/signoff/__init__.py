"""Sign-off wrappers: Magic DRC and extraction, KLayout DRC with the kit deck, netgen LVS."""
