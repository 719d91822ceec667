"""sluice-rail cell library for IHP SG13G2."""
