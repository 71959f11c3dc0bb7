"""Crossed corners inside the specification's ranges, for runs by hand outside sign-off."""

from .spice import Corner

CROSSINGS = {
    "xa": Corner("xa", "ss", 0.665, 0, 1.15, 1.15),
    "xb": Corner("xb", "ff", 0.665, 100, 0.85, 0.85),
    "xc": Corner("xc", "ss", 0.665, 100, 0.85, 0.85),
    "xd": Corner("xd", "ff", 0.735, 0, 1.15, 1.15),
}

TITLES = {
    "xa": "slow cold",
    "xb": "fast hot low supply",
    "xc": "slow transistors, fast passives",
    "xd": "fast transistors, slow passives",
}
