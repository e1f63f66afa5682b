"""Benches, measurements and the phase-domain model of the quarter-cycle shifter."""
