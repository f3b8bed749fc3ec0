# Filsa measurement library

from . import clocked, loop, noise, wrdata

__all__ = ["clocked", "loop", "noise", "wrdata"]
