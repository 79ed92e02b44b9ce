"""SHERD: sizing of SRAM for duty-cycled sensor nodes on IHP SG13G2."""
