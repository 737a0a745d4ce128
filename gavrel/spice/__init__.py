from gavrel.spice.runner import CORNERS, SpiceError, models, run

__all__ = ["CORNERS", "SpiceError", "models", "run"]
