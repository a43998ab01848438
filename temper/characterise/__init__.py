"""Characterisation of the kit's hv MOS devices: mismatch and technology constants."""
