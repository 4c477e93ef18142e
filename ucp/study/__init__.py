"""The hand calculation and the sizing sweep."""
