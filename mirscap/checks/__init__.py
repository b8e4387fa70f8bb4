"""Checks that read the built views and prove what extraction cannot see."""

GDS_HEADER = b"\x00\x06\x00\x02"
