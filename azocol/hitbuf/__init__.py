"""The 8T hit-buffer bitcell."""
