"""Checks: DRC, LVS, PEX, XOR against the kit."""
