"""Measurements of the tanrx5 front end: gain extraction and code selection."""
