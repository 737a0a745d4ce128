"""Text views of a cell for the manual."""
