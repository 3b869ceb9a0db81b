"""numpipetrim bench and trim procedures."""
