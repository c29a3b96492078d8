"""Fanref's datasheet, doc/datasheet.md and its plots, generated from a CI run's signoff folders."""
