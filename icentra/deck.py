import re
from pathlib import Path


class DeckError(Exception):
    pass


def replace_lines(template: str, edits: list[tuple[str, list[str]]], source: Path) -> str:
    """Each pattern must match exactly one line of the template, which its lines replace."""
    lines = template.splitlines()
    for pattern, replacement in edits:
        regex = re.compile(pattern, re.IGNORECASE)
        hits = [n for n, line in enumerate(lines) if regex.match(line)]
        if len(hits) != 1:
            raise DeckError(f"{source} has {len(hits)} lines matching {pattern}, exactly one is needed")
        lines[hits[0]:hits[0] + 1] = replacement
    return "\n".join(lines) + "\n"
