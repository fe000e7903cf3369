"""Measurement, model and run scripts of the dacite-lo synthesizer."""
