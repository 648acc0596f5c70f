"""The column auto-zero discriminator."""
