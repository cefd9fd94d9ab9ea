"""Akaread: sizing, drawing and sign-off of memory read paths on IHP SG13G2."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
TEMPLATES = ROOT / "templates"
