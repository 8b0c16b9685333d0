import os
from pathlib import Path


# A reader never sees half a file, and a crash leaves the older one in place
def write_atomic(path: Path, text: str) -> None:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(f".{path.name}.{os.getpid()}")
    partial.write_text(text)
    partial.replace(path)


def save_figure(figure, path: Path, dpi: int = 90) -> Path:
    import matplotlib.pyplot as plt

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(f".{path.name}.{os.getpid()}")
    try:
        figure.savefig(partial, dpi=dpi, format="png")
        partial.replace(path)
    finally:
        plt.close(figure)
        partial.unlink(missing_ok=True)
    return path


# A missing, unreadable or empty file raises the caller's own error type with one line
def read_text(path: Path, what: str, error_type: type[Exception]) -> str:
    path = Path(path)
    if not path.is_file():
        raise error_type(f"missing {what} {path}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise error_type(f"cannot read {what} {path}: {error}") from error
    if not text.strip():
        raise error_type(f"empty {what} {path}")
    return text
