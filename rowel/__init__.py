"""ROWEL channel: measurements on bench output and the channel model."""
