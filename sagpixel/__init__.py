"""SKY130 layout primitives and signed-off cells of the PFM digital pixel."""
