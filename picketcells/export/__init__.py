"""Export of picketcells drawings to GDS through KLayout."""
