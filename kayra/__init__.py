"""Kayra adaptive core clock: benches, measurements and the phase-domain model."""
