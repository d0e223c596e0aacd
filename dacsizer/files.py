"""Reading of the tool's text inputs, with one line for each way a file can't be read."""

from pathlib import Path


def read_text(path, error, kind, missing="no such file"):
    """The UTF-8 text of path; any failure raises error with one line naming the file."""
    try:
        return Path(path).read_bytes().decode("utf-8")
    except FileNotFoundError:
        raise error(f"{path}: {missing}") from None
    except IsADirectoryError:
        raise error(f"{path}: is a folder, not {kind}") from None
    except UnicodeDecodeError:
        raise error(f"{path}: not UTF-8 text") from None
    except OSError as failure:
        raise error(f"{path}: {failure.strerror}") from None
