"""The integrator's theory: sympy derivation, the printed forms it is compared with, and numeric values."""
