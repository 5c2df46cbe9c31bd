"""sonde-delta: behavioural model and measurement code."""
