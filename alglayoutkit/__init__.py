"""SKY130 layout primitives for the pH/CHEMFET readout channel."""
