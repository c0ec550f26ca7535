"""orishift: sizing and layout of a dual-VDD level-converting row decoder."""

__version__ = "0.1.0"
