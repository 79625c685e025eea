"""delmix measurement and model code."""
