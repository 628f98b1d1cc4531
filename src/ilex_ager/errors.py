# ==============================================================================
# errors.py: exceptions that map onto command exit codes
# ==============================================================================


class InputError(Exception):
    """Bad input: a missing file, a syntax error, an unknown name (exit 2)."""

    exit_code = 2


class CheckError(Exception):
    """A check or a run that the command makes has failed (exit 1)."""

    exit_code = 1
