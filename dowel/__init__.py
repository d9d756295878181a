"""dowel-ladder: benches, measurements and the behavioural model."""
