"""tally-bus: solver-generated standard cells for IHP SG13G2."""
