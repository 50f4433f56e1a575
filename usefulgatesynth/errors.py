# ----------------------------------------------------------------------
# errors.py  Errors reported to the user with exit status 2
# ----------------------------------------------------------------------


class UsefulError(Exception):
    """A refusal of bad input; the command line prints it and exits 2."""
