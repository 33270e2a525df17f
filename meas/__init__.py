"""Lane measurement helpers."""
