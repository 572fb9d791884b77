"""Saulen: IHP SG13G2 layout primitives and the driver blocks built from them."""
