"""putbackpll phase-domain model."""
