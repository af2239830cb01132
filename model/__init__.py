"""Sasra phase-domain model and jitter budget (Sasra architecture, Model and budget)."""
