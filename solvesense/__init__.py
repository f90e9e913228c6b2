"""Sizing and building of the current-sensing completion detector cdet."""
