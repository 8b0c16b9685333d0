from pathlib import Path
from string import Template

DECKS = Path(__file__).resolve().parent.parent / "decks"


class DeckError(Exception):
    pass


def render(kind: str, **fields) -> str:
    path = DECKS / f"{kind}.sp"
    if not path.is_file():
        raise DeckError(f"deck template {kind}.sp is missing from decks/")
    try:
        return Template(path.read_text()).substitute(**{k: str(v) for k, v in fields.items()})
    except KeyError as error:
        raise DeckError(f"deck template {kind}.sp needs field {error}") from error


def spice_number(value: float) -> str:
    return f"{value:.9g}"
