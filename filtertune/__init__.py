"""scalable-filtertune: generator for EXCCTA first-order universal filters on SKY130."""
__version__ = "0.1.0.dev0"   # as pyproject.toml
