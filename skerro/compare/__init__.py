"""skerro compare (see skerro/compare/compare.py)."""
