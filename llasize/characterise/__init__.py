"""Device characterisation."""
