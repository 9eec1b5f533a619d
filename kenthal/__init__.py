"""Kenthal track-and-hold: measurement, search and trim."""
