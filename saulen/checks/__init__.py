"""The project's own layout checks, which signoff does not make (KLayout Python on built GDS)."""
