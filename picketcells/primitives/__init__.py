"""Layout primitives of picketcells on laygo2 grids read from picketcells/tech/sg13g2.yaml."""
