"""rovmep measurements and scripts."""
