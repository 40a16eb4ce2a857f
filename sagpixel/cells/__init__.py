"""One generator a signed-off cell."""
