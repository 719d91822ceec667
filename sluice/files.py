"""Output files"""

from pathlib import Path


def write_whole(path, text):
    """Write text to a temporary name beside path and rename it, so no half file is left behind."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".part")
    temporary.write_text(text)
    temporary.replace(path)
    return path
