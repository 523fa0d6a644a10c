# ---------------------------------------------------------------------------
# __init__.py    Gemlin DLL benches and loop tools
# ---------------------------------------------------------------------------
"""Measurement and simulation helpers of the Gemlin DLL."""
