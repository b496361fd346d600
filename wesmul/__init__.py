"""WESMUL measurement code: harmonic power and two-port stability."""
