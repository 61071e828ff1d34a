"""llasize package."""

__version__ = "0.1.0"


class LlasizeError(Exception):
    """A failure that the command line reports as one line and exit status 2."""
