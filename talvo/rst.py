# =============================================================================
# rst.py : reStructuredText pieces of the generated pages
# =============================================================================

from pathlib import Path


def table(header, rows):
    """A simple table as a list of lines."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(f"{cell:<{width}}" for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(f"{cell:<{width}}" for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


class LocalPath(ValueError):
    """A page would name a folder outside the project."""


def project_path(path, root=None):
    """A path as a page names it, relative to the project's root (the working folder by default)."""
    path = Path(path)
    if not path.is_absolute():
        return str(path)
    try:
        return str(path.resolve().relative_to(Path(root or Path.cwd()).resolve()))
    except ValueError:
        raise LocalPath(f"{path} lies outside the project, and a generated page names no local path") from None


def project_command(command, root=None):
    """A command line with each absolute path in it made relative to the project's root."""
    return " ".join(project_path(word, root) if word.startswith("/") else word for word in str(command).split())
