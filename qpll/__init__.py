"""Quadrature clock PLL: measurements and benches."""
