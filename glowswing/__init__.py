"""Glowswing CML cells for IHP SG13G2."""
