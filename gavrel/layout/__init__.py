from gavrel.layout.cell import generate

__all__ = ["generate"]
