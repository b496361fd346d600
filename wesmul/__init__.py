"""WESMUL behavioural model, its command benches and the measurement code of the benches."""
