# ============================================================================
# deck.py    Bench deck without its OTA, for the CACE templates
# ============================================================================

import sys
from pathlib import Path


class DeckError(ValueError):
    """The bench deck cannot be cut for CACE."""


def cut(text, where="deck"):
    """The bench's lines without the title, the inline OTA and .end."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise DeckError(f"{where}: first line is no title line")
    body, inside, found, ended = [], False, 0, False
    for line in lines[1:]:
        word = line.split()[0].lower() if line.split() else ""
        if inside:
            if word == ".ends":
                inside = False
            continue
        if word == ".subckt":
            if line.split()[1:2] != ["ota"]:
                raise DeckError(f"{where}: subcircuit {line.split()[1:2]} other than ota")
            inside, found = True, found + 1
            continue
        if word == ".end":
            ended = True
            continue
        if ended and word:
            raise DeckError(f"{where}: lines after .end")
        body.append(line)
    if inside:
        raise DeckError(f"{where}: subcircuit ota has no .ends")
    if found != 1:
        raise DeckError(f"{where}: {found} definitions of subcircuit ota, expected 1")
    if not ended:
        raise DeckError(f"{where}: no .end")
    if not any(line.strip().lower() == ".control" for line in body):
        raise DeckError(f"{where}: no control block")
    return f"* {Path(where).name} for CACE, without its OTA (made by python3 -m ota.cace.deck)\n" + "\n".join(body) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m ota.cace.deck DECK OUTPUT", file=sys.stderr)
        return 2
    source, target = Path(argv[0]), Path(argv[1])
    try:
        if not source.is_file():
            raise DeckError(f"{source}: missing")
        text = cut(source.read_text(), str(source))
    except DeckError as error:
        print(f"deck: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
