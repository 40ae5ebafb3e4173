"""SAWDEX lane measurements."""
