"""querycap: capacitance-to-digital macro on IHP SG13G2."""
