"""Phase-domain model of the Kayra loop."""
