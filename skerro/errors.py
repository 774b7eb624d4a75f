"""One exception type for every error a user should see as one line."""


class SkerroError(Exception):
    """A user-facing failure: printed as one line by the CLI, exit code 1."""
