"""lilac-lumen measurement and stimulus code."""
