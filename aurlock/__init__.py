"""Aurlock regulated 2x charge pump: design scripts and measurements."""
