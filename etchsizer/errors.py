"""One error type for everything a user can fix: the message is one line naming problem and fix."""


class EtchError(Exception):
    """A problem the user can fix. str(err) is one line: what is wrong, then how to fix it."""


class ToolError(EtchError):
    """A missing or failing external tool or kit file."""
