"""mbatspc design scripts: corners, simulation runs, measurements, tables and plots."""
