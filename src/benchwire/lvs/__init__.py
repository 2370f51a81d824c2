"""Layout versus schematic with netgen."""
