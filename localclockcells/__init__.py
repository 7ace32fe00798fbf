"""KLayout PCells of high-speed local clock cells for IHP SG13G2."""

try:
    import klayout.db  # noqa: F401
except ImportError:
    pass
else:
    from .library import ClockLibrary

    library = ClockLibrary()
