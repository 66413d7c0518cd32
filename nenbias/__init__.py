"""nenbias measurement and sizing helpers."""
