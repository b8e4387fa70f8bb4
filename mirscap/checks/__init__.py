"""Checks that read the built views and prove what extraction cannot see."""
