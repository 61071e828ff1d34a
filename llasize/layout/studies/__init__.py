"""Studies of the layout generator."""
